# Turvane

Turvane is an injection-locked clock multiplier for SKY130 at 1.8 V that turns a 125 MHz reference into a 4.0 GHz sampling clock for a data converter.

The reference edge is shortened into a pulse that briefly shorts an LC tank, so the oscillator's 32nd harmonic locks to it. The tank is a shorted coplanar-strip line, modelled as ten lumped cells, tuned by where switched MIM capacitors sit along the line: a coarse bank at the open end and a fine bank near the short, where the same unit moves the frequency 14 to 19 times less. A digital frequency-tracking loop keeps the free-running frequency on 32 times the reference, so the pulses only trim the phase. It removes one pulse in every G reference cycles and reads the sign of the drift over that free cycle with a bang-bang detector, whose sample edge is trimmed onto a divided edge first.

```
             inj_pulse, inj_pulse_boost
ref_in -> refbuf ------> inj ==+== core ==+== line (ten cells) ==+== short
            |                  |          |                      |
            |             coarse bank   div2 (CML) -> outbuf -> clk_out (4 GHz, 30 fF)
            |                              |  |             fine bank (tap 2)
            +--> samptrim --> bbpd <-------+  |
            |                  |              v
            +--> retime ---- sync --> TSPC /2 x5 --> clk_log (62.5 MHz)
                               |
        tracking logic (clk_log and ref_buf) --> coarse[4:0] fine[5:0] trim[7:0] inj_en inj_boost
```

The core's current source sits at the top (a PMOS tail mirrored from the bias) and its low-threshold NMOS pair has its sources on vss, so the tank's common mode stays near 0.55 to 0.6 V and the low-threshold injection switch has about 1 V of overdrive when a pulse arrives.

The injection switch comes in two segments. Segment A (two 24 um halves) takes inj_pulse on every
enabled reference edge, and segment B (two 48 um halves) takes inj_pulse_boost, which the reference
buffer makes only while the logic holds inj_boost high. The logic raises inj_boost in ACQUIRE, where the
wide lock range helps capture, and drops it in LOCKED, where segment A alone sets the reference spur.
Both enables are retimed on the falling reference edge, so every pulse is whole or absent, and segment B
has its own copy of the pulse path so that its pulse matches segment A's. The divider's clock pair and the output buffer take the tank through MIM capacitors and bias their own inputs.

## Results

Every figure below comes from one `signoff run signoff/turvane.toml` of this revision (the run that `.ci/run` makes on a clean clone) and names the bench that printed it (BENCH.FIGURE). All are schematic: transistor netlists with junction areas and estimated wire loads, and no layout yet. That run of `.ci/run` took 51 minutes on 8 cores, 45 of them in the sign-off; the loop bench alone used 2,040 to 2,680 CPU-seconds a corner (loop.cpu_s), with every bench of the three corners sharing the machine.

| Figure | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| osc.f_min_ghz (coarse 30, fine 63) | at most 3.92 | 3.628 | 3.465 | 3.748 | met |
| osc.f_max_ghz (coarse 1, fine 0) | at least 4.08 | 4.352 | 4.252 | 4.382 | met |
| osc.span_ratio_min | at least 1.0 | 1.97 | 2.02 | 1.68 | met |
| osc.fine_step_min_mhz | at least 0.3 | 0.51 | 0.56 | 0.40 | met |
| osc.fine_step_max_mhz | at most 2.5 | 1.19 | 1.48 | 0.80 | met |
| osc.fine_to_coarse_max | at most 0.05 | 0.039 | 0.044 | 0.031 | met |
| osc.drift_fine_steps (project) | at most 0.1 | 0.005 | 0.014 | 0.000 | met |
| osc.terminal_max_v (project) | at most 1.95 | 1.812 | 1.721 | 1.909 | met |
| inj.pulse_ps (project) | 35 to 60 | 49.0 | 56.1 | 42.0 | met |
| inj.gate_peak_share (project) | at least 0.95 | 0.988 | 0.967 | 0.997 | met |
| inj.conduct_ps (project) | at least 30 | 38.3 | 41.2 | 33.8 | met |
| inj.free_drift_mhz (project) | at most 0.03 | 0.0029 | 0.0106 | 0.0001 | met |
| inj.lock_range_mhz (project) | at least 15 | 1.67 | 1.34 | 1.67 | open |
| trim.range_ps (project) | at least 255 | 449 | 635 | 322 | met |
| trim.overlap_min_ps (project) | at least 0 | 23.1 | 25.0 | 21.3 | met |
| div.cml_max_ghz (project) | at least 6.0 | 8.50 | 7.00 | 8.50 (top of sweep) | met |
| div.tspc_max_ghz (project) | at least 3.0 | 5.62 | 4.50 | 6.38 (top of sweep) | met |
| bias.bias_ua at -40 and 125 C, 1.71 and 1.89 V (project) | 15 to 35 | 21.3 to 25.2 | 19.5 to 23.1 | 24.1 to 28.4 | met |
| bias.bias_start_ns, same conditions (project) | at most 1000 | 613 to 810 | 641 to 862 | 585 to 764 | met |
| loop.sample_margin_ps (project) | at least 30 | 89.3 | 142.7 | 53.7 | met |
| loop.locked | 1 | 0 | 0 | 1 | met at ff_cold only |

Other figures of the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| inj.tank_cm_v | 0.561 | 0.551 | 0.601 |
| inj.switch_ohm (gate at vdd, at that common mode) | 24.5 | 42.2 | 16.2 |
| inj.switch_vth_v (gate to source) | 0.698 | 0.684 | 0.701 |
| inj.corr_offset_deg / corr_sin_deg / corr_cos_deg (a pulse) | 9.6 / -16.3 / -10.2 | 5.0 / -11.3 / -5.7 | 14.4 / -19.3 / -14.3 |
| inj.lock_low_mhz / lock_high_mhz (held from a landed start) | 1.67 / 9.02 | 1.34 / 5.50 | 1.67 / 12.03 |
| inj.pulse_delay_ps (ref_buf to pulse centre) | 828 | 1176 | 595 |
| osc.coarse_step_min_mhz / max | 18.4 / 30.4 | 19.5 / 34.0 | 16.6 / 26.2 |
| osc.swing_v (differential peak, coarse 16, fine 32) | 1.08 | 0.84 | 1.27 |
| osc.core_ma | 2.54 | 2.20 | 3.06 |
| osc.pushing_mhz_per_10mv | -1.84 | -1.30 | -2.38 |
| trim.fine_carry_step_min_ps / max (at the fine carries of coarse 0 and 3) | 1.43 / 3.41 | 1.69 / 4.89 | 1.13 / 2.67 |
| trim.fine_mean_step_min_ps / max (fine span over 63, each coarse code) | 1.85 / 2.97 | 2.47 / 4.30 | 1.40 / 2.14 |
| trim.coarse_step_min_ps / max | 80.0 / 135.4 | 111.8 / 197.7 | 57.4 / 94.2 |
| trim.decide_ps (detector decision time) | 322 | 421 | 249 |
| loop.fit_locked | 1 | 1 | 1 |
| loop.pull_at_lock (share of a small error a pulse removes) | 0.55 | 0.36 | 0.60 |
| loop.settle_locked | 0 | 0 | 1 |
| loop.settle_ns | 1223 | 1223 | 535 |
| loop.phase_pp_ps (settling run, last 16 cycles; lock needs under 1) | 1.94 | 3.02 | 0.87 |
| loop.period_error_ppm | -0.33 | -3.25 | 0.91 |
| loop.fine_from_zero | 1 | 2 | 1 |
| loop.transistor_start_error_deg | 8.9 | 12.1 | 7.2 |
| loop.transistor_phase_hold_deg (lock needs 7.2) | 2.2 | 2.5 | 1.5 |
| loop.transistor_count_min / max | 32 / 32 | 32 / 32 | 32 / 32 |
| loop.transistor_correction_sign | 1 | 1 | 1 |
| loop.cpu_s | 2309 | 2040 | 2679 |

The loop locks at ff_cold. The fit runs lock at every corner, and the transistor runs, landed at the lock
phase by their landing runs, hold 32 clk_out cycles in every reference cycle with the right correction sign at
every corner. The settling run ends one fine code from the zero-error code at tt and ff_cold and two codes off
at ss_hot. At tt the fine step at the loop's code (0.80 MHz) drifts 1.6 ps over one reference cycle, so the
acquire gear's skipped pulse moves the phase 1.9 ps over the last 16 cycles. At ss_hot the trim's fine step at
the dither (4 ps) is larger than the drift that two codes give over a skipped pulse, so the gated decisions come
too rarely to step the code. The design failures log has the details, and `signoff/pending` lists every open
row with its reason.

## Commands

The main job runs the closed loop at the typical corner:

    make build && make loop

The tests (Python measurement tests, the logic's testbench, lint and reset test, and the real-number model closed around the logic):

    make build && make test

One bench at one corner while designing: `make osc CORNER=ss_hot` (also `inj`, `spur`, `trim`, `div`, `bias`). CI (`.ci/run`) installs what it needs, runs both commands above, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, and its shared library libngspice.so.0 (the inj bench pauses and forks one transient through it), Verilator 5, Icarus Verilog 13, Python 3 with NumPy, and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/turvane.toml` runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which is the one list of what is not met or not built yet.

## Benches

Each bench is a plain ngspice deck in `benches/`. The div, bias and trim benches are run by signoff as decks, with a short post script where Python measures. The osc, inj, spur and loop benches chain several runs of their decks (runs of codes, forks of one paused transient, or a search, fit and lock runs), so they are command benches whose Python fills the decks' `.param` lines and reads what they write.

| Bench | Deck | What it prints |
|---|---|---|
| osc | `osc.spice` (one ngspice process walks a run of codes, each from its own operating point) | tuning rows from a coarse sweep and fine sweeps at coarse 1, 16 and 30, core current and swing, the late drift and supply pushing at coarse 16 fine 32, the largest voltage across any core or bank device |
| inj | `inj.spice` (one free-running transient, paused at 70 ns and forked into the curve and lock runs), `inj_switch.spice` | tank common mode, switch resistance and threshold, pulse width, gate peak and conduction time, the correction per pulse against arrival phase, the lock range each side, all with both segments (ACQUIRE), then the correction and lock range of segment A alone (LOCKED, names ending in `_locked`) |
| spur | `spur.spice` (one transient at fine 32 beside a short one at fine 33, then the lock run) | the larger reference sideband of clk_out (`ref_spur_dbc`) with segment A alone, locked half a measured fine step below the free-running tank, from a Hann-windowed FFT over four reference periods; the lock's time constant and the settling before the window (at least 14 periods, and five time constants after the phase starts to settle), and the run's CPU seconds |
| trim | `trim.spice` (from `tools/make_trim_deck.py`; both fine ends of every coarse code and the codes around each fine carry) | range, coarse steps and overlap of the sample trim, the fine steps at the carries (where the smallest and largest fall) and the mean fine step of each coarse code, detector decision time |
| div | `div.spice` | highest input that the CML divider and the first TSPC stage still halve |
| bias | `bias.spice` | reference current and start-up on a supply ramp, at every corner and at -40 and 125 C with 1.71 and 1.89 V |
| loop | `loop_fit.spice`, `loop_settle.spice`, `loop_transistor.spice` | the closed loop, below |

## The loop bench and `loop.locked`

A whole transistor loop of about 1 us costs over an hour of CPU a corner (the measured cost is in the design failures log), so the loop bench uses the two-run form of the specification's sign-off rules. Both runs have the tracking logic acting through ngspice's d_cosim, with its outputs behind kit buffer cells (sky130_fd_sc_hd__buf_2), and the reference fed through 50 ohm with 100 ps edges. Every run that compares the tank with the reference uses one 5 ps step and raw frequencies, so the trapezoidal rule's lag of about 5 MHz is common to all of them.

1. Fit runs on transistors at the corner. The code nearest 4.000 GHz comes from the osc bench's deck run long at the loop's step. At that code a run of the oscillator, injection pair, reference buffer, sample trim, detector and divider runs free for 30 ns (its frequency and drift over the last 10 ns), then takes nine pulses: the last four must find the tank within 0.02 cycles of one phase (`fit_locked`). Beside it, a run with the reference 30 MHz off gives the correction per pulse against arrival phase as an offset, a sine and a cosine term.
2. Settling run: the transistor reference buffer, sample trim, detector and injection gates around an oscillator and dividers fitted to step 1 (`benches/osc_fit.spice`, which applies the measured correction curve at each pulse). The fitted oscillator takes the code bits straight from the logic, since there is no transistor bank to buffer them into. It starts in ACQUIRE from codes two fine codes off the zero-error code, with the first pulse 90 degrees (a quarter of a 4 GHz cycle) from the lock phase, and runs 1.3 us.
3. Transistor run: the whole transistor deck (`cells/tvn_ilcm.spice`) at the settled codes and trim, with the fine code two codes slower so that a skipped pulse shows a drift. The logic runs on its reset codes until its warm start loads the settled ones, about 30 ns after the reference starts, so the tank's phase at the first enabled pulse is read from a landing run of the same deck stopped 0.4 ns before that pulse, whose time the settling run gives (both runs share the reference path, its timing and the logic). The reference is then shifted so that the pulse lands where the correction curve puts the lock for that code, and the run goes on for twelve reference cycles after the first pulse, of which the last ten are judged.

`loop.locked` is 1 when all of these hold:

| Run | Condition |
|---|---|
| fit | the last four of nine pulses find the tank at one phase within 0.02 cycles (fit_locked) |
| settling | over the last 16 reference cycles the clk_out period equals the reference period over 32 within 10 ppm |
| settling | the clk_out-to-reference phase, read at each reference edge, moves less than 1 ps peak to peak over those cycles |
| settling | the fine code changes at most once in those cycles |
| settling | the final fine code is within one code of the zero-error code |
| transistor | every one of the last ten reference cycles holds exactly 32 clk_out cycles |
| transistor | the pulses in those cycles find the tank within 0.02 cycles of one phase |
| transistor | at each skipped pulse the phase drifts the way the frequency offset says, and the next pulse moves it back |

The bench also prints the settling time (from the first pulse to the start of the first window after which every window is locked), the final codes, the fit figures, the transistor run's landing error, and the CPU seconds of the runs.
