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

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice by the benches in `benches/` under `signoff run signoff/grevo.toml`, in the CI run of this version. Rows that are not met stand in `signoff/pending` with their reasons.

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
| Detector offset, 20 samples | at most 3 ps | 2.87 in 19 samples, one sample failed | | | bbpd |
| Closed loop: lock error, jitter, power, duty | 20 ps, 10 ps, 60 mW | no figure, see below | no figure | see below | loop |

The whole transistor loop ran at every corner in CI (660 ns of transient, about 55 minutes of CPU at typical and slow and over 67 minutes at fast, each on one thread, started in parallel on 8 cores). At typical it ran through the alignment and every gear: the ring ended at 3.1996 GHz against 3.2 GHz, with the replaced ring edge 33 to 55 ps after the reference edge at stage 1's inputs in every period after the first sign change, and EARLY stayed low for the last 40 periods. The bench therefore refuses to print its figures, because EARLY must change sign both ways in the last 16 periods. At slow the ring gave fewer edges than the count needs. So the loop rows print no figure yet, and lock at typical is not met.

The retimer bench found no reference placement within T/8 of the ring edge at slow, and the DAC, quadrature and power-up benches stopped without figures. Those rows are open, with their reasons, in `signoff/pending`.

## Getting started

You need the machine's design tools on the PATH: ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` judges the project's benches against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Run the typical closed loop on transistors and print its figures:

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
| `benches/` | Testbenches run by `signoff`, and the measurement functions |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
| `signoff/` | The locked limits, the configuration and the list of open items |
| `doc/` | Block interfaces, design review, datasheet and notes on design failures |
