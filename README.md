# Grevo

Grevo is a multiplying DLL for the DRAM interface of a mobile application processor, built in IHP SG13G2. It turns a 100 MHz reference into a 2.4, 2.8 or 3.2 GHz clock in four quadrature phases, for the command clock and the DQS strobes. The oscillator is a ring of four npn13G2 CML stages. The first stage is a multiplexer that replaces one ring edge in every reference period with a clean reference edge, so supply-driven phase error cannot build up for longer than 10 ns.

The frequency is held by continuous tracking of the injection-locked ring, carried over from CMOS ring oscillators with capacitor codes (Yoon, *Ultra-Low Phase Noise and Multiple Frequency Band Frequency Synthesizers for 5G Mobile Systems*, Chapter 8). A bang-bang detector compares the ring edge that injection replaces with the reference edge, and a digital integrator trims the ring's free-running frequency to N times the reference through a 10-bit tail DAC, so the injected edge barely moves the phase.

## Block diagram

```
 REF (1.2 V) -> ref_buffer --+--> reference input of stage 1
                             +--> tap_buffer copy --> bbpd clock

   +--> [mux_stage 1] -> [mux_stage 2] -> [mux_stage 3] -> [mux_stage 4] --+--> stage 1 ring input (crossed)
   |     cap_bank          cap_bank          cap_bank         cap_bank     |
   |     tap_buffer        tap_buffer        tap_buffer       tap_buffer   |
   |      |  |               |                 |  |             |          |
   |  line_driver I    cml_div4 clock    line_driver Q     bbpd data      |
   |  retimer gate                       dummy gate load                   |
   |
   +-- SEL <- retimer <- TC <- div678 <- D4 <- cml_div4
 tail_dac (CODE latched on REF) --IDAC, IREF--> replica_bias --VTAIL, VP--> every stage
 controller (SystemVerilog, on REF): EARLY and WIN in, CODE, BAND, HOLD, INJ_EN and DIV_RST out
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice by the benches in `benches/` under `signoff run signoff/grevo.toml`, in the CI run of this version, unless the row names another run. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Lowest frequency, slowest band | at most 2.4 GHz | 1.778 | 1.435 | 2.321 | ring |
| Highest frequency, fastest band | at least 3.2 GHz | 4.043 | 3.227 | 5.092 | ring |
| Least band overlap | at least 3% | 10.1 | 9.3 | 3.5 | ring |
| Code-step time constant (F6) | under 2 ns | 2.63 | 4.09 | 2.07 | ring, not met |
| Ring supply sensitivity | under 4 %/V | 0.21 | 2.10 | 0.23 | ring |
| SEL pulses a period (F1) | exactly 1 | 1 | no figure | 1 | retimer |
| SEL centre, units of T/16 (F3) | at most 1 | 0.39 | no figure | 0.70 | retimer |
| SEL landing cycle, N = 24 and 32 (F9) | 24 and 32 | 24, 32 | no figure | 24, 32 | retimer |
| Longest gap with REF held low (F5) | under 2 ns | 1.02 | no figure | 0.85 | retimer |
| Detector offset, 20 samples | at most 3 ps | 2.87 in 19 samples, one sample stopped | | | bbpd |
| Closed loop: lock error, jitter, power, duty | 20 ps, 10 ps, 60 mW | see below | not run | not run | loop, outside CI |

The ring bench still biases the ring from bench sources that hold the tail DAC's contract, so its range rows are not yet taken on the DAC-biased ring. The retimer bench found no reference placement within T/8 of the ring edge at slow, and the DAC, quadrature and power-up benches stopped without figures. Those rows are open, with their reasons, in `signoff/pending`. The whole CI run took about 31 minutes on 8 cores, of which the specification check took 1769 s.

### Closed loop on transistors

The whole transistor loop runs outside CI, because one corner takes 80 to 145 minutes of one thread (960 ns of transient at 5 to 9 s of CPU a nanosecond, depending on the machine's load), over the 30 minutes a corner for which the specification lets the two-run form serve. `make loop` runs it at typical from `benches/long.toml`. Its rows (lock_typical, lock_corners, power, deterministic_jitter) stand in `signoff/pending` until the two-run loop bench is built.

The run starts from a 10 ns supply ramp with the controller disabled, so the ring runs free at the preset pins on the tail DAC. After 200 ns, once the DAC's reference has settled, the bench steps the pins through every band at mid code and one more code, measures the free-running frequency, and sets the preset 16 LSB above the lock point that it finds. It enables the controller at 340 ns, and the controller holds the ring, aligns it and tracks through the gears to the final one. The figures come from the last 16 reference periods, and the bench refuses them unless SEL opened once a period around the reference edge with INJ_EN high, the outputs gave 32 edges a period, and EARLY reached both logic levels, each time with the sign of the measured error.

No complete run of this version's loop bench is recorded yet. A shortened run of its deck at typical (the same deck with 10 reference periods after the enable, 440 ns, 52 minutes of one thread beside CI, run by hand at commit e8606ba) showed the start working: the probes read 3.606, 3.267, 2.953, 2.713, 2.518, 2.319, 2.153 and 2.015 GHz for bands 0 to 7 at code 512 and 2.640 GHz for band 4 at code 768, the control lines and `lock_code()` both chose band 1 at code 403, and the preset was 419. After the enable SEL opened once a period about 40 ps ahead of the reference crossing, the outputs gave 32 edges a period, and at code 419 the ring ran 0.35% slow (a 313.6 ps period), so the replaced edge came 16 to 30 ps late with EARLY low, and the coarse gear raised the code by 1 LSB a period. The lock point is therefore about 15 LSB above the estimate, because the fit takes band 4's code slope for every band; the preset still starts about 16 LSB from lock, on the slow side. Runs of its earlier drafts at typical were cut short: one by the bench's own 110-minute time-out at about 600 ns, and in that run the control lines had missed their stops after 200 ns, so the probes were read in the wrong windows and the controller was enabled before its preset was set. Both faults are mended and covered by `tests/test_loop_probe.py`. The first landing's review reran the loop at typical, released after the bias had settled and preset near the lock point, and it locked with the replaced edge within -4.3 to +12.6 ps but with 27 ps of deterministic jitter from the DAC's slow switch gates (the design review's L3 and L14). That review run is not a run of this bench.

## Getting started

You need the machine's design tools on the PATH: ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` judges the project's benches against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Run the typical closed loop on transistors and print its figures (about two hours, with its progress every 50 ns of simulated time):

```
make loop
```

Run the unit tests of the measurements and the logic:

```
make test
```

Both commands set up their own Python environment in `build/venv` on first use. `bash .ci/run` does what CI does: it installs the packages, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the parents `ring.sp` and `grevo.sp` |
| `rtl/` | The controller in SystemVerilog |
| `benches/` | Testbenches run by `signoff`, the measurement functions, and `long.toml` for the runs outside CI |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
| `signoff/` | The locked limits, the configuration and the list of open items |
| `doc/` | Block interfaces, design review, datasheet and notes on design failures |
