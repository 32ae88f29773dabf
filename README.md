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

Rows of the specification and of the design review, from one `signoff run signoff/turvane.toml` of this
revision (the run that `.ci/run` makes on a clean clone). Each figure is named BENCH.FIGURE after the
bench that printed it. All are schematic.

| Figure | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| osc.f_min_ghz (coarse 30, fine 63) | at most 3.92 | 3.621 | 3.402 | 3.831 | met |
| osc.f_max_ghz (coarse 1, fine 0) | at least 4.08 | 4.406 | 4.247 | 4.556 | met |
| osc.span_ratio_min | at least 1.0 | 1.45 | 1.49 | 1.26 | met |
| osc.fine_step_min_mhz | at least 0.3 | 0.370 | 0.432 | -1.198 | open |
| osc.fine_step_max_mhz | at most 2.5 | 2.17 | 1.36 | 4.26 | open |
| osc.fine_to_coarse_max | at most 0.05 | 0.064 | 0.036 | 0.139 | open |
| trim.range_ps | at least 255 (project) | 447 | 633 | 321 | met |
| inj.pulse_ps | 35 to 60 (project) | 40.7 | 58.1 | 33.1 | open at ff_cold |
| inj.lock_range_mhz | at least 15 (project) | 0 | 0 | 0 | open |
| loop.sample_margin_ps | at least 30 (project) | 67.6 | 97.8 | 45.1 | met |
| loop.fit_locked, loop.locked | 1 | 0, 0 | 0, 0 | 0, 0 | open |

Other figures of the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| osc.coarse_step_min_mhz / max | 19.3 / 34.1 | 20.4 / 37.5 | 18.3 / 30.8 |
| osc.swing_v (differential peak, coarse 16, fine 32) | 1.25 | 0.93 | 1.43 |
| osc.core_ma | 2.72 | 2.42 | 2.74 |
| trim.fine_step_min_ps / max | 1.30 / 3.50 | 1.70 / 4.95 | 0.97 / 2.91 |
| trim.coarse_step_min_ps / max | 79.9 / 135.6 | 111.6 / 196.7 | 56.9 / 94.2 |
| trim.decide_ps (detector, 1 mV) | 324 | 422 | 250 |
| inj.pulse_delay_ps (ref_buf to pulse centre) | 799 | 1124 | 581 |
| loop.fit_phase_step_deg (median tank phase step a pulse over nine pulses) | -31.7 | -19.7 | -37.6 |
| loop.fit_phase_spread_deg (last four pulses; lock needs 7.2) | 47.1 | 35.5 | 49.8 |

The loop is not locked yet. In the transistor fit run at the zero-error code, the tank phase found by
successive injection pulses keeps moving after nine pulses, by steps that shrink by about 0.9 a pulse.
A 300 ns free-running run of the loop's fit deck at the same code (schematic, tt, injection held off, run by hand and not part of CI) shows the cause in part: the oscillator's frequency settles with a
time constant near 80 to 100 ns after start-up (3.983 GHz at first, 4.001 GHz after 260 ns), which also
makes the osc bench's absolute frequencies read low by up to about 18 MHz. The design failures log has
the details. The bench then stops at the fit and prints loop.locked = 0.
Rows of the specification that no bench measures yet (spur, jitter, cold start, flags, power, monotonic,
model agreement, logic and flow) are listed with their reasons in `signoff/pending`.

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
3. Transistor run: the whole transistor deck (`cells/tvn_ilcm.spice`) started at the settled codes and trim, with the fine code two codes slower so that a skipped pulse shows a drift of a few ps, and run for twelve reference cycles after the logic enables injection. A second run to place the first pulse at the lock phase would double its cost, so the first pulse lands where the start-up leaves it (the bench prints that error), and the check covers the last ten cycles.

`loop.locked` is 1 when all of these hold:

| Run | Condition |
|---|---|
| fit | the last four of nine pulses find the tank at one phase within 0.02 cycles (fit_locked) |
| settling | over the last 16 reference cycles the clk_out period equals the reference period over 32 within 10 ppm |
| settling | the clk_out-to-reference phase, read at each reference edge, moves less than 1 ps peak to peak over those cycles |
| settling | the fine code changes at most once in those cycles |
| settling | the final fine code is within one code of the zero-error code |
| transistor | every one of the last ten reference cycles holds exactly 32 clk_out cycles |
| transistor | at each skipped pulse the phase drifts the way the frequency offset says, and the next pulse moves it back |

The bench also prints the settling time (from the first pulse to the start of the first window after which every window is locked), the final codes, the fit figures, and the CPU seconds of the runs.
