# Turvane

Turvane is an injection-locked clock multiplier for SKY130 at 1.8 V that turns a 125 MHz reference into a 4.0 GHz sampling clock for a data converter.

The reference edge is shortened into a pulse that briefly shorts an LC tank, so the oscillator's 32nd harmonic locks to it. The tank is a shorted coplanar-strip line, modelled as ten lumped cells, tuned by where switched MIM capacitors sit along the line: a coarse bank at the open end and a fine bank near the short, where the same unit moves the frequency about forty times less. A digital frequency-tracking loop keeps the free-running frequency on 32 times the reference, so the pulses only trim the phase. It removes one pulse in every G reference cycles and reads the sign of the drift over that free cycle with a bang-bang detector, whose sample edge is trimmed onto a divided edge first.

```
             inj_pulse
ref_in -> refbuf ------> inj ==+== core ==+== line (ten cells) ==+== short
            |                  |          |                      |
            |             coarse bank   div2 (CML) -> outbuf -> clk_out (4 GHz, 30 fF)
            |                              |  |             fine bank (tap 2)
            +--> samptrim --> bbpd <-------+  |
            |                  |              v
            +--> retime ---- sync --> TSPC /2 x5 --> clk_log (62.5 MHz)
                               |
        tracking logic (clk_log and ref_buf) --> coarse[4:0] fine[5:0] trim[7:0] inj_en
```

## Results

Every figure below names the run that made it. All are schematic (transistor netlists with junction
areas and estimated wire loads, no layout yet) unless marked otherwise.

RESULTS_TABLE

## Commands

The main job runs the closed loop at the typical corner:

    make build && make loop

The tests (Python measurement tests, the logic's testbench, lint and reset test):

    make build && make test

CI (`.ci/run`) installs what it needs, runs both, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog 13, Python 3 with NumPy, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/turvane.toml` runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which is the one list of what is not met or not built yet.

## The loop bench and `loop.locked`

A whole transistor loop of about 1 us does not fit the 25 minutes a corner that CI allows (the measured cost is in the design failures log), so the loop bench uses the two-run form of the specification's sign-off rules. Both runs have the tracking logic acting through ngspice's d_cosim, with its outputs behind kit buffer cells (sky130_fd_sc_hd__buf_2), and the reference fed through 50 ohm with 100 ps edges.

1. Fit runs on transistors at the corner: the oscillator's frequency against its codes (the code nearest 4.000 GHz and the local fine step), and the injection's pull, lock phase and pulse width from a transistor run of the oscillator, injection pair, reference buffer, sample trim, detector and divider.
2. Settling run: the transistor reference buffer, sample trim, detector and injection gates around an oscillator and dividers fitted to step 1 (`benches/osc_fit.spice`). It starts in ACQUIRE from codes two fine codes off the zero-error code, with the first pulse 90 degrees (a quarter of a 4 GHz cycle) from the lock phase, and runs 1.6 us.
3. Transistor run: the whole transistor deck (`cells/tvn_ilcm.spice`) started at the settled codes, two fine codes slower, with the first pulse at the lock phase, for twelve reference cycles.

`loop.locked` is 1 when all of these hold:

| Run | Condition |
|---|---|
| settling | over the last 16 reference cycles the clk_out period equals the reference period over 32 within 10 ppm |
| settling | the clk_out-to-reference phase, read at each reference edge, moves less than 1 ps peak to peak over those cycles |
| settling | the fine code changes at most once in those cycles |
| transistor | every one of the last ten reference cycles holds exactly 32 clk_out cycles |
| transistor | at each skipped pulse the phase drifts the way the frequency offset says, and the next pulse moves it back |

The bench also prints the settling time (from the first pulse to the start of the first window after which every window is locked), the final codes, the fit figures, and the CPU seconds of the runs.
