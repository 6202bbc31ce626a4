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
| Closed loop: lock error, jitter, power, duty | 20 ps, 10 ps, 60 mW | see below | no band reaches 3.2 GHz | not run | loop, outside CI |

The ring bench still biases the ring from bench sources that hold the tail DAC's contract, so its range rows are not yet taken on the DAC-biased ring. The retimer bench found no reference placement within T/8 of the ring edge at slow, and the DAC, quadrature and power-up benches stopped without figures. Those rows are open, with their reasons, in `signoff/pending`. The whole CI run took about 31 minutes on 8 cores, of which the specification check took 1769 s.

### Closed loop on transistors

The whole transistor loop takes 80 to 145 minutes of one thread a corner (960 ns of transient at 5 to 9 s of CPU a nanosecond), so the loop bench takes the specification's two-run form (`benches/loop.py`). `make settle CORNER=typical` fits the behavioural ring at the corner and runs the settling run, and records its end state in `benches/loop_start.toml`. The loop bench then runs ten reference periods on transistors from that state. That bench is not yet in the sign-off configuration, because no settling run is recorded yet, so its rows (lock_typical, lock_corners, power, deterministic_jitter) stand in `signoff/pending`.

The fit measures the transistor ring, biased by the tail DAC and the replica bias, at every band at mid code and at 24 codes on both sides of its estimated lock code. It then runs the whole transistor loop held in the final gear at two codes 8 apart and takes the code at which the replaced edge has no mean error, because the reference path and the injection move the loop's lock code away from that of the ring alone. The behavioural ring (`benches/ring_behavioural.sp`) keeps the real replica bias, tap buffers and stage loads, takes its rate from the tail current sensed in a copy of the stages' tails, and is scaled to reach 3.2 GHz at that code. The settling run starts 16 LSB above it with a quarter-period step of the reference and runs 60 periods on the behavioural ring with every other block, dividers included, as transistors. The transistor run takes band, code, fraction and gear from it through the controller's preset pins, and its figures come from its last 8 periods. They are refused unless SEL opened once a period around the reference edge with INJ_EN high, the outputs gave 32 edges a period, EARLY reached both logic levels with the sign of the measured error, and the code changed, each time against the error that decided it.

Neither ngspice's operating point nor a start with `uic` works for the analog top, so every run starts from the state that an 800 ns power-up with the behavioural ring stopped reaches, given as initial conditions (see `doc/failures/loop.rst`).

These runs were made on the schematic at typical in this version, by hand or through `make settle`, beside other work:

| Run | Result |
|---|---|
| Ring alone on the tail DAC, code 512, bands 0 to 7 | 3.560, 3.240, 2.953, 2.713, 2.534, 2.339, 2.167, 2.030 GHz |
| Ring alone, band 1, codes 431 and 479 | 3.1859 and 3.2181 GHz, so 3.2 GHz at code 452.0 |
| Transistor loop held at band 1, code 452, final gear, no node shunt | replaced edge +8.7 to +11.1 ps late over the last 4 periods (mean +9.8 ps), EARLY low from the sixth period on |
| Transistor loop held at code 456, no node shunt | replaced edge settling to +4.3 ps (last 4 periods 4.6, 4.1, 4.4, 4.3 ps) |
| Transistor loop held at code 448, with the node shunt (`make settle`) | last 4 periods 7.6, 5.8, 6.7, 6.1 ps |
| Transistor loop held at code 456, with the node shunt (`make settle`) | last 4 periods -4.7, -4.9, -5.0, -5.0 ps |
| Transistor loop held at code 459, with the node shunt | last 4 periods -9.2 to -9.5 ps, EARLY high |
| Fast corner, ring alone, then the loop held at codes 416 and 424 with the shunt (`make settle`) | ring alone reaches 3.2 GHz at band 4, code 419.6; mean errors +14.2 and +4.3 ps, zero error at code 427.5 |
| Ring alone at slow, code 512 (`make settle`) | bands 0 to 7 at 2.793, 2.553, 2.347, 2.154, 2.153, 1.947, 1.792, 1.649 GHz, so no band reaches 3.2 GHz within its codes, and bands 3 and 4 run at the same frequency |

With the node shunt that the loop decks now take (see `doc/failures/loop.rst`), the held runs at typical put the loop's zero-error code at 452.6, within 0.6 LSB of the ring's own 452.0, and the replaced edge moves by about 1.4 ps a code. Without the shunt the same runs put it near 459, so a node without a DC path moved the edge by about 9 ps. A code 7 LSB off leaves the replaced edge about 10 ps off with EARLY stuck, so a transistor run needs a start within about 1 LSB of its zero-error code to show a correction in ten periods. `make settle` with a 10 ps step started its settling runs at typical from code 469 and at fast from code 444, and both stopped on NaN in the Q line driver (at 372.7 and 232.7 ns), so no end state is recorded; the settling run now takes the 5 ps step. At slow the ring on the tail DAC does not reach 3.2 GHz (the design review's L6), so lock_corners cannot be met there until the stage is faster.

The whole loop from the supply ramp stays as `make loop-long` (about two hours). No complete run of it is recorded. A 440 ns run of its deck at typical (52 minutes, by hand at commit e8606ba) showed the probes, the preset and ten periods of the coarse gear with EARLY of the right sign. The first landing's review reran the loop at typical and it locked with the replaced edge within -4.3 to +12.6 ps, with 27 ps of deterministic jitter from the DAC's slow switch gates (L3 and L14). That review run is not a run of these benches.

## Getting started

You need the machine's design tools on the PATH: ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` judges the project's benches against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Run the loop's settling run at a corner, which rewrites that corner's entry of `benches/loop_start.toml` (over an hour), and then the ten transistor periods from it (about half an hour):

```
make settle CORNER=typical
make loop CORNER=typical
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
