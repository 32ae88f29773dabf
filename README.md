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
buffer makes only while the logic holds inj_boost high. With the GEARS0 bit acquire_boost set, the logic
raises inj_boost in ACQUIRE, where the wide lock range helps capture, and drops it in LOCKED, where
segment A alone sets the reference spur. The bit is clear by default, because with both segments the
gated samples read the tank's recovery from the stronger pulse and tracking walked five codes past the
zero-error code at tt (design failures log). Both enables are retimed on the falling reference edge, so every pulse is whole or absent, and segment B
has its own copy of the pulse path so that its pulse matches segment A's. The divider's clock pair and the output buffer take the tank through MIM capacitors and bias their own inputs.

## Bias

The specification names a constant-gm bias. We built one first, and it did not serve: with a standard PMOS diode the loop had no headroom at ss, 1.71 V, -40 C and stayed in its zero-current state, and the same loop on low-threshold devices started everywhere but ran from 17 to 42 uA over the corners and crossings. That spread pushed the core to 3.9 mA and the tank's common mode to 0.67 V at ff, 1.71 V, 125 C, over the 0.65 V that the injection switch needs (design failures log). The bias is therefore a VGS-over-R reference on low-threshold devices (`cells/tvn_bias.spice`). The unit current is one device's VGS across a high-resistance poly resistor, and both fall with temperature and move the same way with process, so the current holds far better than a constant-gm loop's 1/(mu R^2). Its start-up copies the loop's own current against a weak pull-down, so the kick lets go once the loop carries current at any corner.

The bias bench ramps the supply over 1 us at every corner and at -40 and 125 C with 1.71 and 1.89 V (schematic, clean-clone sign-off run of c68fe06):

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bias.bias_ua, over the temperatures and supplies | 15 to 35 | 21.3 to 25.2 | 19.5 to 23.1 | 24.1 to 28.4 |
| bias.bias_start_ns, same conditions | at most 1000 | 613 to 810 | 641 to 862 | 585 to 764 |

## Results

Every figure below comes from one `signoff run signoff/turvane.toml` of revision e7ff2ab, the run that `.ci/run` made on a clean clone, and names the bench that printed it (BENCH.FIGURE). The osc, inj, spur, trim, div, bias, retime and loop figures are schematic: transistor netlists with junction areas and estimated wire loads, except the banks, whose generated schematics carry no wire estimate at present (the drawn banks' own figures are in the next section, and the pending list says why). The model figures come from the real-number model with the real logic, its parameters measured on the same schematics at the same corner. That run of `.ci/run` took 53 minutes of wall time on 8 cores with nothing else running, and 339 CPU-minutes in all (user and system time of the whole run), with the tests running beside the sign-off. The clean-clone run of `.ci/run` on revision 5e8237f (the hot TSPC stages, the chain bench, and the inj, noise, osc, flow and loop benches made cheaper or overlapped) took 25 minutes 37 seconds of wall time on 8 cores with nothing else running and 168 CPU-minutes; turvane was SIGNOFF OPEN with 42 of 46 items passed (jitter, power, lock_range and loop_device_voltage open, all on the pending list), the chain rows met, the three faults caught, and both banks SIGNOFF PASS. The earlier clean-clone run of `.ci/run`, of c8b50d1 with the flow, power and noise benches added, took 70 minutes 41 seconds of wall time on 8 cores with nothing else running and 509 CPU-minutes, over the 60 minutes that CI must keep; its sign-off of turvane was SIGNOFF OPEN with 40 of 44 items passed (jitter, power, lock_range and loop_device_voltage open, all on the pending list), the four flow rows met, the three planted faults of this configuration caught, the loop locked at every corner on the banks' schematics, and both banks SIGNOFF PASS. The loop benches started 22 to 30 minutes in, and the flow bench took 31 minutes of wall time (2720 CPU-seconds). Its sign-off step took 45 minutes and the fault check after it 6 minutes, and its verdict was SIGNOFF OPEN, with every failed row on the pending list; both banks gave SIGNOFF PASS on their merged extractions. Every bench that ran in the clean-clone run of f408ea3 (57 minutes, 333 CPU-minutes) printed the same figures here, since its netlists did not change; the osc_mono bench is new. The clean-clone run of 0d04cc1, with the extracted banks in the loop, was stopped after its sign-off step, which took 49 minutes and missed lock_corners and nearest_code at ss_hot (drawn banks, below). The logic bench runs at no corner.

| Figure | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| osc.f_min_ghz (coarse 30, fine 63) | at most 3.92 | 3.599 | 3.436 | 3.719 | met |
| osc.f_max_ghz (coarse 1, fine 0) | at least 4.08 | 4.297 | 4.198 | 4.327 | met on the banks' schematics, fails on the drawn banks |
| osc.span_ratio_min | at least 1.0 | 2.01 | 2.06 | 1.72 | met |
| osc.fine_step_min_mhz | at least 0.3 | 0.51 | 0.57 | 0.40 | met |
| osc.fine_step_max_mhz | at most 2.5 | 1.23 | 1.38 | 0.75 | met |
| osc.fine_to_coarse_max | at most 0.05 | 0.042 | 0.043 | 0.032 | met |
| osc_mono.monotonic, three mismatch seeds a corner | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | met |
| osc.drift_fine_steps (project) | at most 0.1 | 0.011 | 0.033 | 0.001 | met |
| osc.terminal_max_v (project) | at most 1.95 | 1.813 | 1.722 | 1.909 | met |
| spur.ref_spur_dbc (segment A, half a fine step off) | at most -40 | -44.7 | -45.1 | -46.3 | met |
| inj.pulse_ps (project) | 35 to 60 | 48.2 | 54.9 | 41.3 | met |
| inj.gate_peak_share (project) | at least 0.95 | 0.989 | 0.965 | 0.999 | met |
| inj.conduct_ps (project) | at least 30 | 37.5 | 40.1 | 33.3 | met |
| inj.free_drift_mhz (project) | at most 0.03 | 0.0043 | 0.0258 | 0.0013 | met |
| inj.lock_range_mhz, both segments (project) | at least 15 | 8.22 | 6.07 | 8.94 | open |
| trim.range_ps (project) | at least 255 | 448 | 634 | 322 | met |
| trim.overlap_min_ps (project) | at least 0 | 23.5 | 25.6 | 21.4 | met |
| div.cml_max_ghz (project) | at least 6.0 | 8.50 | 6.75 | 8.50 | met |
| div.tspc_max_ghz (project) | at least 3.0 | 6.00 | 5.06 | 6.38 | met |
| div.latch_margin_mv (project) | at least 50 | 181 | 85 | 280 | met |
| bias.bias_ua at -40 and 125 C, 1.71 and 1.89 V (project) | 15 to 35 | | 19.5 (least) | 28.4 (greatest) | met |
| bias.bias_start_ns, same conditions (project) | at most 1000 | | 862 (greatest) | 585 (least) | met |
| retime.ramp_cycles (project) | at least 10 | 19 | 19 | 19 | met |
| retime.stopped_cycles (project) | at least 10 | 19 | 19 | 20 | met |
| retime.sync_cycle_min_ns (project) | at least 8 | 8.96 | 15.97 | 8.96 | met |
| loop.sample_margin_ps (project) | at least 30 | 101.8 | 158.4 | 63.8 | met |
| loop.locked | 1 | 1 | 1 | 1 | met |
| loop.final_distance_steps (project) | at most 0.5 | 0.364 | 0.033 | 0.204 | met |
| loop.terminal_max_v, whole transistor deck (project) | at most 1.95 | 2.084 | 1.967 | 2.114 | open |
| loop.model_error_pct (worse of steps 18 degrees early and late) | at most 20 | 6.3 | 7.7 | 9.7 | met |
| model.coldstart_us (worst of 122.5, 125, 127.5 MHz) | at most 20 | 13.07 | 13.07 | 10.70 | met on the banks' schematics, fails on the drawn banks |
| model.harmonic_flag_us | at most 2.5 | 1.29 | 1.29 | 1.29 | met |
| model.refloss_flag_us | at most 2.5 | 0.138 | 0.154 | 0.153 | met |
| logic.cases (no corner) | at least 6 | 29 | | | met |
| logic.failures (no corner) | at most 0 | 0 | | | met |
| logic.reset_unknown (no corner) | at most 0 | 0 | | | met |
| flow.route_violations (no corner) | at most 0 | 0 | | | met in a hand run, below |
| flow.setup_slack_ns, worst of ss_100C_1v60 and ff_n40C_1v95 (no corner) | at least 0 | 0.166 | | | met in a hand run, below |
| flow.hold_slack_ns, same corners (no corner) | at least 0 | 0.092 | | | met in a hand run, below |
| flow.derate_pct (no corner) | at least 5 | 5 | | | met in a hand run, below |

The bias rows are judged at every corner and at -40 and 125 C with 1.71 and 1.89 V; the table gives the least current and the slowest start over those runs, and the largest current and quickest start.

Other figures of the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| inj.tank_cm_v | 0.562 | 0.551 | 0.603 |
| inj.switch_ohm (both segments, gate at vdd, at that common mode) | 8.2 | 14.1 | 5.4 |
| inj.corr_offset_deg / corr_sin_deg / corr_cos_deg (a pulse, both segments) | 12.4 / -38.5 / -23.0 | 3.0 / -22.2 / -16.8 | 16.7 / -45.7 / -32.7 |
| inj.lock_low_mhz / lock_low_slip_mhz (both segments, last held and first failing offset) | 8.22 / 9.59 | 6.07 / 7.08 | 8.94 / 10.21 |
| inj.lock_high_mhz / lock_high_slip_mhz | 19.34 / 21.76 | 12.54 / 14.11 | 25.13 / 28.27 |
| inj.lock_low_locked_predicted_mhz / high (segment A, from its curve) | 2.65 / 10.12 | 2.22 / 5.90 | 2.72 / 13.53 |
| inj.pulse_boost_ps / gate_peak_boost_share (segment B) | 48.0 / 0.987 | 54.7 / 0.965 | 39.9 / 0.996 |
| inj.pulse_delay_ps (ref_buf to pulse centre) | 830 | 1180 | 597 |
| osc.coarse_step_min_mhz / max | 17.4 / 29.2 | 18.7 / 32.3 | 15.3 / 24.9 |
| osc.swing_v (differential peak, coarse 16, fine 32) | 1.08 | 0.83 | 1.27 |
| osc.core_ma | 2.56 | 2.19 | 3.04 |
| osc.pushing_mhz_per_10mv | -1.76 | -1.25 | -2.32 |
| retime.terminal_max_v (retimer and TSPC devices in the retime bench) | 2.072 | 1.947 | 2.184 |
| model.lock_low_mhz / lock_high_mhz (segment A) | 2.54 / 10.32 | 2.00 / 5.76 | 2.62 / 13.90 |
| model.f_mid_ghz / coarse_step_mhz / fine_per_coarse | 3.895 / 21.83 / 30.32 | 3.755 / 23.60 / 28.68 | 3.982 / 19.42 / 35.48 |
| trim.fine_carry_step_min_ps / max | 1.38 / 3.42 | 1.72 / 4.90 | 1.10 / 2.66 |

CPU seconds of each bench in the same run (as each bench printed them, or read from its log where it prints none):

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop.cpu_s (transistor run) / wall_s | 1915 (749) / 1566 | 1759 (673) / 1450 | 2334 (1059) / 1853 |
| inj.cpu_s (free / curve / lock runs) | 1188 (69 / 198 / 919) | 1413 (58 / 175 / 1177) | 1487 (65 / 191 / 1229) |
| osc.cpu_s (a code) | 556 (2.25) | 522 (2.12) | 819 (3.46) |
| osc_mono.cpu_s (three seeds) | 334, 348, 334 | 306, 305, 335 | 376, 377, 371 |
| model.cpu_s | 271 | 302 | 297 |
| spur.cpu_s | 234 | 221 | 225 |

The trim, div, bias and retime benches print no CPU figure. signoff runs eight runs at a time, taking the benches in the order of their rows, so the loop runs start about 15 minutes in, after the osc, osc_mono, spur and model runs, and the loop at ff_cold (31 minutes of wall time) ends the sign-off step.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop.coarse_zero / fine_zero (zero-error code) | 11 / 37 | 6 / 42 | 15 / 24 |
| loop.fine_slope_mhz (a fine code at the zero-error code) | -0.81 | -1.07 | -0.55 |
| loop.fit_locked | 1 | 1 | 1 |
| loop.pull_at_lock (segment A) | 0.45 | 0.36 | 0.56 |
| loop.start_error_deg (settling run) / fine_start | -43.0 / 39 | -44.7 / 44 | -42.9 / 26 |
| loop.logic_locked / logic_locked_ns (from the first pulse) | 1 / 2275 | 1 / 2276 | 1 / 2274 |
| loop.phase_pp_ps (settling run, last 16 cycles) | 0.331 | 0.072 | 0.197 |
| loop.period_error_ppm | 0.34 | 0.10 | 1.58 |
| loop.fine_final / fine_from_zero | 38 / 1 | 42 / 0 | 24 / 0 |
| loop.transistor_start_error_deg | 8.9 | 12.1 | 7.7 |
| loop.transistor_phase_hold_deg (lock needs 7.2) | 2.96 | 3.38 | 2.96 |
| loop.transistor_count_min / max | 32 / 32 | 32 / 32 | 32 / 32 |
| loop.transistor_correction_sign | 1 | 1 | 1 |
| loop.terminal_max_v / terminal_devices | 2.084 / 1141 | 1.967 / 1141 | 2.114 / 1141 |

The loop locks at every corner from the early start. From two fine codes slower and 45 degrees early, the settling run tracks to the zero-error code or one code from it in the acquire gear, whose gates remove two pulses in a row, and the logic enters LOCKED about 2.27 us after the first pulse. In the track gear no pulse is skipped in the last 16 cycles. The transistor runs, landed at the lock phase by their paused transient three codes slower, hold 32 clk_out cycles in every reference cycle with the right correction sign. The largest voltage across two terminals of a device over the whole transistor deck falls on the retimer (its sample flip-flop at tt and ss_hot, its reset counter at ff_cold) and is over 1.95 V at every corner. The late start from two codes faster does not settle at any corner (`doc/loop_cases.txt`), and the injection's lock range with both segments is 6.1 to 8.9 MHz on its smaller side, short of the 15 MHz row. The design failures log has the details, and `signoff/pending` lists every open row with its reason.

## Drawn banks

Both banks are drawn in Magic by `layout/tvn_bank_coarse.tcl` and `layout/tvn_bank_fine.tcl`, which share `layout/bank.tcl`, from the kit's device generators (cap_mim_m3_1, nfet_01v8, pfet_01v8 and res_high_po_0p35). The scripts read every device size from the generated schematics in `cells/`, so a change in `tools/make_banks.py` reaches both views, and each block script lists its columns with their unit counts. `make layout` writes `build/layout/tvn_bank_coarse.gds` and `build/layout/tvn_bank_fine.gds`.

`make merged` then extracts each bank flat in Magic with every capacitance kept (`ext2spice cthresh 0`) and each bit's parallel switches merged into one device (`ext2spice merge aggressive`), and writes `build/merged/CELL.spice` beside the same extraction unmerged. The merged netlist is the bank's extracted view in its own configuration, so the bank's Q and step rows are read on it. It holds exactly the wiring capacitance of the unmerged one, and far fewer devices:

| Bank | Transistors, merged / unmerged | MIMs (both) | Wiring capacitance (both) |
|---|---|---|---|
| tvn_bank_coarse | 25 / 154 | 124 | 1166.0 fF |
| tvn_bank_fine | 30 / 162 | 130 | 1377.3 fF |

The unit is one cell, and both banks place the same one: the tp side MIM, the 16/0.15 switch turned on its side, and the tn side MIM, 21 um wide on a 4.6 um pitch. Units stack into columns of one bit, and a short column sits at the bottom of the array. The tank plates run up on metal4 to the tn and tp buses on metal5 above the array, and both plates run to the top of the tp bus, so the two tank sides see the same wiring. The fine bank's four fixed plates sit above its tank buses.

A bit's steps are only even if every bit carries the same plate capacitance per unit. The first drawing placed the groups on a common centroid with their bit plates on shared bus rows, and the small bits then carried up to twice bit 4's plate wiring per unit (fine steps of 0.25 to 3.0 MHz at ss_hot on the extracted banks, design failures log). Each bit's columns now sit side by side, with its two plate resistors right under one of them, so no bit plate runs to a bus. Bit 0 of the fine bank still carries the most, because its two plate resistors are 59 um long, and short metal1 trim lines on the plates of bits 2 to 5 (3.7 to 16.6 um a column) bring their steps per unit down to it. Side by side groups give up the common centroid: a gradient across the array moves a bit's weight, which the fixed-seed mismatch runs of the osc_mono bench do not model. The columns from left to right are:

| Bank | Columns (bit and units) |
|---|---|
| coarse | 0 (2), 4 (8), 4 (8), 4 (8), 4 (8), 2 (8), 3 (8), 3 (8), 1 (4) |
| fine | 0 (1), 5 (8), 5 (8), 5 (8), 5 (8), 2 (4), 4 (8), 4 (8), 3 (8), 1 (2) |

![coarse bank](doc/tvn_bank_coarse.png)

![fine bank](doc/tvn_bank_fine.png)

The pictures come from `make pictures` (`doc/plot_bank.py`, KLayout on the built GDS). `signoff run signoff/tvn_bank_coarse.toml` and `signoff run signoff/tvn_bank_fine.toml` check each bank alone: Magic's full DRC rules and the kit's KLayout deck, LVS against the schematic, and the rows on the merged extraction at every corner. The bank bench (`benches/bank_coarse.spice`, `benches/bank_fine.spice`) holds the tank sides at 0.6 V, applies vdd and each code as DC levels, and reads the differential admittance between tp and tn at 4 GHz over every code in one ngspice process. It also switches each bit on alone from code 0 and off alone from the full code, and `benches/bank_post.py` prints each bit's capacitance step per unit and the largest spread between the bits, in percent of their mean. The planted layout fault `fine_trim_on_bit0` gives bit 3's trim line to bit 0, and the fine bank's spread row catches it.

Figures of the clean-clone sign-off run of e7ff2ab on each bank's configuration (merged extraction) at each corner:

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bank_coarse.q_min | at least 40 | 85.5 | 49.2 | 137.4 |
| bank_fine.q_min | at least 40 | 211.4 | 119.6 | 189.9 |
| bank_coarse.step_spread_pct | at most 5 | 3.13 | 3.19 | 3.07 |
| bank_fine.step_spread_pct | at most 5 | 4.55 | 4.65 | 4.40 |

In the same run at ss_hot each bit's step per unit, switched on and off, is 6.92 to 7.17 fF on the coarse bank and 6.76 to 7.10 fF on the fine bank, and at code 0 the coarse bank holds 377 fF and the fine bank 1574 fF. Hand runs of the bank benches at ss_hot gave 410 and 1619 fF on the first drawing, and spreads of 2.9% and 3.9% on the schematics alone, from the plate resistors' own capacitance.

| Area (CELL.area_um2) | um2 |
|---|---|
| tvn_bank_coarse | 22,886 |
| tvn_bank_fine | 31,204 |

An off bit's Q is set by its plate resistors, which load each plate beside the switch's junction and overlap capacitance. The coarse bank's plates take 180 kOhm a unit, which lifts its off-state Q on the schematic from 17 to 47 at ff_cold, and its plates then settle with a time constant of 8.7 ns at ss_hot (bit 4, follower included). The on-state Q at ss_hot (49, the switch's on-resistance) is then the coarse bank's lowest. The fine bank keeps 60 kOhm, because its fixed plates hold its Q near 100 and the loss in its off plates damps the line's second mode (with 180 kOhm there, fine_to_coarse at ss_hot rose from 0.044 to 0.048), and its plates settle in 4.4 ns at ss_hot.

The osc bench after the coarse plates went to 180 kOhm (`signoff sim signoff/turvane.toml osc` at each corner, schematic), with the same bench before that change in parentheses:

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| osc.f_min_ghz | at most 3.92 | 3.632 (3.628) | 3.468 (3.465) | 3.752 (3.748) |
| osc.f_max_ghz | at least 4.08 | 4.352 (4.352) | 4.253 (4.252) | 4.379 (4.382) |
| osc.span_ratio_min | at least 1.0 | 2.02 (1.97) | 2.07 (2.02) | 1.68 (1.68) |
| osc.fine_step_min_mhz | at least 0.3 | 0.52 (0.51) | 0.57 (0.56) | 0.40 (0.40) |
| osc.fine_step_max_mhz | at most 2.5 | 1.17 (1.19) | 1.48 (1.48) | 0.75 (0.80) |
| osc.fine_to_coarse_max | at most 0.05 | 0.042 (0.039) | 0.044 (0.044) | 0.031 (0.031) |
| osc.drift_fine_steps | at most 0.1 | 0.010 (0.005) | 0.033 (0.014) | 0.000 (0.000) |
| osc.terminal_max_v | at most 1.95 | 1.813 (1.812) | 1.722 (1.721) | 1.910 (1.909) |
| osc.pushing_mhz_per_10mv | | -1.84 (-1.84) | -1.31 (-1.30) | -2.39 (-2.38) |

The oscillator and loop benches still simulate the banks' schematics, which carry no wire load. With the merged extractions in their place, the tank recentred on them (the line at 0.92 of its length, no centring plates in the core, the fine bank's fixed plates at 9.5 um) met every tuning row at every corner and at ss, 1.71 V, -40 C (osc bench, hand runs: fine_step_min 0.42, 0.48 and 0.31 MHz and fine_to_coarse 0.039, 0.042 and 0.033 at tt, ss_hot and ff_cold), and each osc code cost 2.65 CPU-seconds against 2.02 on the schematics at tt. In the clean-clone sign-off run of 0d04cc1 on that tank, the loop at ss_hot then settled one code from its zero-error code and missed lock_corners and nearest_code, so the banks' schematics stay in the loop until that is found (pending banks_in_loop, design failures log). On the present tank, centred on the schematics, the drawn banks put the top of the band below 4.08 GHz at tt, ss_hot and ff_cold, so range_high fails on them, and a cold start can't lock at 127.5 MHz there, nor at 125 MHz at ss_hot.

## Commands

The main job runs the closed loop at the typical corner:

    make build && make loop

The tests (Python measurement tests, the logic's testbench, lint and reset test, and the real-number model closed around the logic):

    make build && make test

The logic bench, below, runs with `make logic-bench` (about 70 CPU-seconds to build and 85 to run), and `make logic-bench LOGIC_BENCH_ARGS='+first=5 +last=6 +trace'` runs part of its list with every state change printed. One bench at one corner while designing: `make osc CORNER=ss_hot` (also `inj`, `spur`, `trim`, `div`, `bias`, `model`, `noise`). `make -j3 finestep` records the fine-step code sequences for the noise bench (six cores for about 40 minutes, or `FINESTEP_CORNERS=tt` for one corner). `make build` also synthesises the logic on the kit's cells (`make logic-netlist`, below) and draws the banks (`make layout`), and `make pictures` redraws their pictures in `doc/`. CI (`.ci/run`) installs what it needs, runs both commands above, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, and its shared library libngspice.so.0 (the inj bench pauses and forks one transient through it), Verilator 5, Icarus Verilog 13, Python 3 with NumPy, Magic with the kit's technology files and device generators (the banks), KLayout's Python module in the Python that `PYTHON_EXE` names (the banks' pictures only), and `signoff`, the sign-off command installed on the design machines. `signoff run signoff/turvane.toml` runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which is the one list of what is not met or not built yet.

## Benches

Each bench is a plain ngspice deck in `benches/`. The div, bias and trim benches are run by signoff as decks, with a short post script where Python measures. The osc, inj, spur and loop benches chain several runs of their decks (runs of codes, forks of one paused transient, or a search, fit and lock runs), so they are command benches whose Python fills the decks' `.param` lines and reads what they write.

| Bench | Deck | What it prints |
|---|---|---|
| osc | `osc.spice` (one ngspice process walks a run of codes, each from its own operating point) | tuning rows from a coarse sweep and fine sweeps at coarse 1, 16 and 30, core current and swing, the late drift and supply pushing at coarse 16 fine 32, the largest voltage across any core or bank device |
| osc_mono | `osc_mono.spice` (one free-running transient with the fine code counted from 0 to 63 in place, after a short coarse search on `osc.spice` that reads two to four coarse codes) | whether every fine step lowers the frequency (`monotonic`), the smallest and largest fine steps, the coarse code nearest 4.0 GHz, and the CPU seconds of the search and of the whole run, for each of three fixed mismatch seeds |
| inj | `inj.spice` (one free-running transient, paused at 70 ns and forked into the curve and lock runs), `inj_switch.spice` | tank common mode, switch resistance and threshold, pulse width, gate peak and conduction time, the correction per pulse against arrival phase (14 pulses), the lock range each side, all with both segments, then the correction (10 pulses) and predicted lock range of segment A alone (names with `_locked`), and the CPU seconds of the bench, its curve runs and its lock runs |
| spur | `spur.spice` (one transient at fine 32 beside a short one at fine 33, then the lock run) | the larger reference sideband of clk_out (`ref_spur_dbc`) with segment A alone, locked half a measured fine step below the free-running tank, from a Hann-windowed FFT over four reference periods; the lock's time constant and the settling before the window (at least 14 periods, and five time constants after the phase starts to settle), and the run's CPU seconds |
| trim | `trim.spice` (from `tools/make_trim_deck.py`; both fine ends of every coarse code and the codes around each fine carry) | range, coarse steps and overlap of the sample trim, the fine steps at the carries (where the smallest and largest fall) and the mean fine step of each coarse code, detector decision time |
| div | `div.spice` | highest input that the CML divider and the first TSPC stage still halve, and the smallest VDS - VDSAT of either CML latch tail over the steps from 3.0 to 4.5 GHz |
| retime | `retime.spice` (the retimer and TSPC chain clocked by a divide-by-2 source through a kit buffer) | clk_log cycles in the 300 ns after a supply ramp with the reference held low and after a reference that stops just after a sync request, the shortest clk_log cycle over sync requests at eight phases of the divide-by-2 clock, and the largest voltage across two terminals of its devices |
| bias | `bias.spice` | reference current and start-up on a supply ramp, at every corner and at -40 and 125 C with 1.71 and 1.89 V |
| chain | `chain.spice` (the CML divider on a 4 GHz tank, the five TSPC stages and the retimer, reference and sync request low, at 125 C and 1.71, 1.8 and 1.89 V at every corner) | the shortest and longest clk_log period in tank cycles, and ngspice's analysis seconds |
| loop | `loop_fit.spice`, `loop_settle.spice`, `loop_transistor.spice` | the closed loop, below |
| bank_coarse, bank_fine | `bank_coarse.spice`, `bank_fine.spice` (one bank alone, every code in one process), with `bank_post.py` | lowest differential Q at 4 GHz and its code, the capacitance at either end of the code range, each bit's capacitance step per unit switched on alone from code 0 and off alone from the full code, their largest spread in percent of the mean, and the wiring capacitance of the merged and unmerged extractions |
| model | `osc.spice`, `inj.spice`, `model_trim.spice`, `model_divider.spice`, then the logic bench built with their figures | the cold-start, harmonic and reference-loss times of the model with the real logic, every model parameter, and the run's CPU seconds |
| noise | `noise_isf.spice` (one free-running transient at the zero-error code, paused and forked into a run without kicks and two runs with charge kicks), `noise_bias.spice` (.noise with the tank nodes forced at each kick's bias point, every point in forks of one loaded deck), `noise_path.spice` and `noise_path_bias.spice` (the same on the pulse generator's timed nodes), after the model bench's oscillator runs and segment A's curve run | each term of the jitter estimate in fs (`reference_fs`, `oscillator_fs`, `reference_path_fs`, `removed_pulse_fs`), their root sum of squares, the sensitivity's size and linearity, the free-running and locked phase noise at 1 MHz, the pull of one pulse at the lock, the fine step and phase per code, and the CPU seconds of each stage |
| logic | `logic.sh` (the logic bench in Verilator and the reset test in Icarus, at no corner) | failed cases, cases run, outputs still unknown after reset |
| flow | `flow/run.sh` (the stock OpenROAD flow to routing, then `flow/timing.tcl`, at no corner) | routing and antenna violations, worst setup and hold slack over the slow and fast corners and at each, the derate that the timer holds, the routed netlist's cells and area, CPU and wall seconds |

The planted circuit fault `coarse_trim_double_mim` (`tests/faults/`) draws the sample trim's coarse capacitors at twice their area, as if the MIM gave 1 fF/um2. Each coarse step then outgrows the fine sweep, and the trim bench's overlap row catches it at every corner. In runs of the trim bench on a copy of revision 3c63696 with the fault applied (schematic), trim.overlap_min_ps read -63.1, -89.2 and -43.6 ps at tt, ss_hot and ff_cold, against 23.5, 25.6 and 21.4 ps without it. The trim bench takes about 100 CPU seconds a corner, so the fault check stays short.

The inj bench finds each side of the lock range by a search between lock runs that hold and lock runs that fail. A side starts at the offset that the curve predicts, goes up by a quarter until a run fails or down by a quarter until one holds, then halves the gap, and stops once its last held and first failed offsets lie within an eighth of the prediction, after at most four runs a side. The curve's sine overstates the smaller side, whose prediction has failed at every corner and crossing so far, so that side takes its prediction as failed and starts a quarter below it. It runs the prediction itself only when its held offset comes within an eighth of it, so where the prediction fails, the side ends on the same pair of offsets as a search from the prediction, one run sooner. Both offsets are printed, and the held one is the figure. Each lock run starts 22 reference periods from a landed start and judges the last ten. It pauses after every reference edge of those ten and stops at the first period that does not hold exactly 32 tank edges, because the window has then failed whatever follows. It also stops once the tank's phase has moved by twice the window's 10 ppm allowance since the window began and is still moving away. A pulse removes less than the whole phase error, so the phase settles without overshoot and such a run ends its window further off still. A held run moves by at most the allowance, and a run just outside the range drifts by half of it or more each period, so it stops up to 9 periods early. The pauses count the time points of the 5 ps step, since a pause at a set time makes ngspice restart its step there and moves every later point. A held run always runs to its end, and the held runs set most of the bench's time.

## Crossings

`make crossings` runs each block's shortest bench once at ss, 1.71 V, -40 C and at ff, 1.71 V, 125 C, outside CI. signoff has no ss or ff corner, so each case takes ss_hot or ff_cold with `--at vdd=1.71 --at temp=...`, which keeps that corner's res, cap and line_q. The cases are the bias, div, trim, retime, spur, model, osc and inj benches, one after another with `TURVANE_JOBS` set by `CROSSING_JOBS` (2 by default), and the banks are judged in their own configurations. Each case writes its run folder under `build/crossings/`, and the target collects signoff's figures, its verdict on each row against its limit, the largest terminal voltage that a bench prints, the exit status, the CPU and wall seconds and the revision into `doc/crossings.txt`. A case that misses a row is recorded like the others, and the target fails where a row could not be measured. The model bench at ff, 1.71 V, 125 C is the cold start where the injection switch is weakest.

The committed `doc/crossings.txt` (schematic, cells as at d5025d6) gives these misses:

| Case | Row | Figure | Limit |
|---|---|---|---|
| retime at ff, 1.71 V, 125 C | sync_cycle | 7.988 ns (the last TSPC stage follows its clock), mended since (TSPC stages when hot, below) | at least 8 |
| inj at ss, 1.71 V, -40 C | pulse_width_max | 66.5 ps | at most 60 |
| inj at both crossings | lock_range | 8.45 and 5.46 MHz | at least 15 (open at every corner) |
| osc at ss, 1.71 V, -40 C | fine_to_coarse | 0.05003 | at most 0.05 |
| spur at ss, 1.71 V, -40 C | ref_spur | fails: clk_out misses an edge in every reference cycle in lock | at most -40 dBc |
| model at ss, 1.71 V, -40 C | cold_start, harmonic_flag, refloss_flag | not measured (retimer phase capture) | |

Every other row was met at both crossings. The model's cold start at ff, 1.71 V, 125 C took 15.41 us (at most 20), with segment A's low side at 1.94 MHz. The largest terminal voltages were 1.719 and 1.725 V on the tank (osc) and 2.045 and 1.902 V on the retimer and TSPC stages (retime), at the ss and ff crossings. The pending list holds each miss, and the design failures log its cause. The sixteen cases took about 7,100 CPU seconds, the inj bench 1,671 and 1,274 of them.

## TSPC stages when hot

At 125 C the chain used to divide the tank by 32 on typical devices from 1.8 V up and on fast devices at every supply, because the charge that stack1 shares with x at the start of an evaluate half let the evaluate pair drain y within div32's and div64's long halves (design failures log). div16, div32 and div64 are now `tvn_tspc2_slow`, which adds a weak half keeper on x. div4 and div8 stay `tvn_tspc2`, because the keeper would slow the x rise of a stage clocked above 2 GHz. The chain bench judges the division at 125 C and 1.71, 1.8 and 1.89 V at every corner.

These figures are schematic. The chain row comes from the clean-clone CI run of 5e8237f, and the others from `signoff sim` runs of revision 5049578:

| Bench | tt | ss_hot | ff_cold | ff, 1.71 V, 125 C |
|---|---|---|---|---|
| chain.division_min / division_max at 125 C, 1.71, 1.8 and 1.89 V (clean-clone CI run of 5e8237f, 20 ps step) | 64 / 64 | 64 / 64 | 64 / 64 | (in ff_cold) |
| retime.ramp_cycles / stopped_cycles | 19 / 19 | 19 / 19 | 19 / 19 | 19 / 19 |
| retime.sync_cycle_min_ns | 8.96 | 15.97 | 8.964 | 8.966 |
| retime.terminal_max_v | 2.072 | 1.947 | 2.184 | 1.902 |
| model.coldstart_us | 13.22 | 13.22 | 10.80 | 10.84 |
| loop.locked / terminal_max_v | 1 / 2.084 | 1 / 1.967 | 1 / 2.114 | |

With the old stages the chain bench read 31.8 tank cycles at tt, 1.8 V, 125 C. In the retime bench's node dump (the same `signoff sim` runs of 5049578) the keeper NMOS sees at most 1.98, 1.89 and 2.06 V at tt, ss_hot and ff_cold, below the chain's own worst device there (1.99, 1.89 and 2.12 V, on the fast stages), so the open loop_device_voltage row is not moved by it. div.tspc_max_ghz at ss_hot is 5.062 as before, since the div bench's stages did not change. The retimer's reset counter, built like the old stage, still ends rst after 4.03 ns at ff, 1.71 V, 125 C against 8.0 to 8.5 ns elsewhere. No row misses on it.

## The loop bench and `loop.locked`

A whole transistor loop of about 1 us costs over an hour of CPU a corner (the measured cost is in the design failures log), so the loop bench uses the two-run form of the specification's sign-off rules. Both runs have the tracking logic acting through ngspice's d_cosim, with its outputs behind kit buffer cells (sky130_fd_sc_hd__buf_2), and the reference fed through 50 ohm with 100 ps edges. Every run that compares the tank with the reference uses one 5 ps step and raw frequencies, so the trapezoidal rule's lag of about 5 MHz is common to all of them.

1. Fit runs on transistors at the corner. The code nearest 4.000 GHz comes from the osc bench's deck run long at the loop's step. A sweep of three coarse codes at fine 32 picks the coarse code, and pairs of neighbouring fine codes are run, each pair placed by the slope of the last, until one pair brackets 4.000 GHz, and the fine slope is fitted over the chosen code and its two neighbours (seven runs in a hand run at tt). At that code one transient of the oscillator, injection pair, reference buffer, sample trim, detector and divider runs free for 30 ns (its frequency and drift over the last 10 ns), then takes nine pulses at the ACQUIRE strength: the last four must find the tank within 0.02 cycles of one phase (`fit_locked`). Two forks of it, made after the ninth pulse, take the reference phase steps of the model comparison below. The curve runs fork off it at 15.5 ns, before their reference starts 30 MHz above the tank. One gives the correction per pulse against arrival phase of segment A as an offset, a sine and a cosine term, and a second gives it with both segments when the logic's acquire_boost is set (`ACQUIRE_BOOST` in the bench follows its reset value, and a test ties the two).
2. Settling run: the transistor reference buffer, sample trim, detector and injection gates around an oscillator and dividers fitted to step 1 (`benches/osc_fit.spice`, which applies the measured correction curve of whichever segments pulse). The fitted oscillator takes the code bits straight from the logic, since there is no transistor bank to buffer them into. It starts in ACQUIRE two fine codes slower than the zero-error code with the first pulse 45 degrees early, and runs 324 reference periods (2.6 us at 125 MHz), so that the logic can enter LOCKED after its two monitor windows (about 2.3 us) and the last 16 cycles run in the track gear. Its phase is a fitted integrator, not a tank, so it runs at a 40 ps step. `TURVANE_F_REF` sets another reference frequency, and `TURVANE_LOOP_START=late` starts two codes faster with the first pulse 45 degrees late. That start does not settle at any corner yet (the design failures log and the pending list have the figures), so sign-off runs the early start, on which the lock rows were first met. `make loop-cases` runs both starts at every corner and the early start at 122.5 and 127.5 MHz at tt, and writes what each case printed to `doc/loop_cases.txt`.
3. Transistor run, started in a process of its own as soon as the search has found the code, beside the fit, curve, step and settling runs: the whole transistor deck (`cells/tvn_ilcm.spice`) at the zero-error code from the fit, three fine codes slower so that a skipped pulse shows a drift, with the trim at its start value. The logic runs on its reset codes until its warm start loads these, so the tank's phase at the first enabled pulse is unknown beforehand. The run is one transient in ngspice's shared library. It pauses just before each reference edge, reads inj_en from the logic so far, and at the first edge where inj_en is high sets a shift of every later reference edge from the tank's phase, so that the pulse lands where the correction curve puts the lock for that code. The landing waits there for the correction curve and for the settling deck's first pulse, whose delay from its reference edge it takes. It then goes on for twelve reference cycles after that pulse, of which the last ten are judged. The logic stays in ACQUIRE, so each gate removes two pulses in a row. At ff_cold gmin and source stepping find no DC operating point for the deck, and ngspice then falls back to a transient operating point, which the run caps at 2 ns with a 10 ps step (design failures log).

`loop.locked` is 1 when all of these hold:

| Run | Condition |
|---|---|
| fit | the last four of nine pulses find the tank at one phase within 0.02 cycles (fit_locked) |
| settling | over the last 16 reference cycles the clk_out period equals the reference period over 32 within 10 ppm |
| settling | the clk_out-to-reference phase, read at each reference edge, moves less than 1 ps peak to peak over those cycles |
| settling | the fine code changes at most once in those cycles |
| settling | the final fine code is within one code of the zero-error code |
| settling | the logic entered LOCKED (track gear) before those cycles and stayed there (logic_locked) |
| transistor | every one of the last ten reference cycles holds exactly 32 clk_out cycles |
| transistor | the pulses in those cycles find the tank within 0.02 cycles of one phase |
| transistor | at each gate the phase drifts the way the frequency offset says over the skipped pulses, and the next pulse moves it back |

The bench also prints the settling time (from the first pulse to the start of the first window after which every window is locked), the time from the first pulse to LOCKED, the final codes, the fit figures, the transistor run's landing error, and the CPU seconds of the runs.

### Model agreement

The fit run compares the injection model with the transistors on two reference phase steps. After its ninth pulse the reference moves 12.5 ps earlier (-18 degrees of an output cycle) in one fork of the run and 12.5 ps later in another, and each fork takes five more pulses. The bench reads the tank's phase from the tank crossings in the 2 ns before each pulse, carried back to the pulse at the fit run's own free-running frequency, so the phase is taken against the stepped reference that the pulse follows and the pulse's own correction does not enter. The model testbench `model/tvn_step_tb.sv` runs `tvn_inj_model` with the correction curve, free-running frequency and pulse timing of the same runs, starts from the transistors' phase at the last pulse before the step and takes the same step (the model's README has its parameters). The figure is the worse of the two steps,

    loop.model_error_pct = 100 * max |model phase - transistor phase| / |step|

over the five pulses after each step, with both phases taken modulo a half cycle at the same pulse. The bench prints each step's figure and pulse (`model_error_early_pct`, `model_error_late_pct`), the worse one, the step (`step_deg`) and the pulse count (`step_pulses`), and writes both phases at every pulse of both steps to `step.csv` in its folder.

An early step puts the pulses where segment A's curve pulls hard, and a late step puts them on the curve's weak side, which takes back only about 0.02 cycles a pulse beyond the drift. Before the curve was read in the 2 ns before the next reference edge, the late step gave 15% at tt and 36% at ss_hot, because the curve read too soon after a pulse made the model pull back too fast (design failures log).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop.model_error_early_pct (pulse of the largest gap) | 2.7 (1) | 2.9 (1) | 9.7 (2) |
| loop.model_error_late_pct (pulse) | 6.3 (4) | 7.7 (5) | 5.1 (1) |
| loop.model_error_pct (the worse) | 6.3 | 7.7 | 9.7 |

These come from the clean-clone sign-off run of f408ea3 (schematic, model against transistors), and the early-start cases of `make loop-cases` gave the same figures.

## The model bench

The model bench judges the rows that the specification gives to the model (cold_start, harmonic_flag and refloss_flag) with every figure of the model taken from the schematic at the same corner. It runs the oscillator at the middle code and with each bank bit flipped from there, the injection's curve run with segment A alone, a sample trim and detector deck and a divider deck, builds the logic bench in its run folder with those figures as -G overrides, and runs its three cold starts, both harmonic cases and the three reference-loss cases. The model's README lists which run gives each parameter.

| Figure | Limit | What it is |
|---|---|---|
| model.coldstart_us | at most 20 | latest of the cold starts at 122.5, 125 and 127.5 MHz, enable to LOCKED |
| model.harmonic_flag_us | at most 2.5 | later of the harmonic flags at 31 and 33, after ACQUIRE |
| model.refloss_flag_us | at most 2.5 | latest reference-loss flag of the three window cycles, after the first missing edge |

A cold start that misses any of its case's checks (a lock that slips, lands off the zero-error code or comes after a second search) and a flag that never comes count as 1000 us, so the row fails, and the bench says why on stderr. A crash, a missing figure or a log that does not parse stops the bench with an error. The whole bench, block runs, build and cases, stays under 500 CPU-seconds a corner (cpu_s).

The clean-clone sign-off run of revision f408ea3 (model on schematic block runs) gave:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model.coldstart_us | 13.07 | 13.07 | 10.70 |
| model.harmonic_flag_us | 1.29 | 1.29 | 1.29 |
| model.refloss_flag_us | 0.138 | 0.154 | 0.153 |
| model.lock_low_mhz (segment A, 125 MHz) | 2.54 | 2.00 | 2.62 |
| model.cpu_s | 335 | 380 | 386 |

With the curve read in the 2 ns before the next reference edge, segment A's low side in the model is 0.4 to 0.7 MHz narrower than in the run of c68fe06. Every cold start locks, and every harmonic and reference-loss flag comes, at every corner. PRESET measures the fine step from its own first move, because near coarse 6 at ss_hot a fine code is 1.09 MHz against the 0.65 MHz that preset_factor assumes, and one move on that factor landed six codes past the zero-error code, outside segment A's lock range of about 2.4 MHz on that side. Registers (section Use) describes PRESET, and the design failures log has the miss. Each PRESET count takes about 2.3 us. In hand runs of the same bench, the cold starts whose PRESET took three counts (all three at ss_hot, 122.5 MHz at tt) locked in 12.6 to 13.1 us, those with two counts in 10.3 to 10.7 us, and the one with a single count (127.5 MHz at tt) in 8.06 us.

## The power bench

The power bench (`make power`, tt only, since the power rows name tt) has two parts. The analog part runs the whole top netlist on transistors (`power.spice`), held at the zero-error code with injection on and segment B off, clk_out into 30 fF. It pulls in for 10 reference cycles and averages each block group's supply current, read on its own 0 V ammeter in `tvn_ilcm`, over the next 6 whole cycles; the codes are held because in LOCKED they move less than once a millisecond and the gate removes one pulse in 256. The logic part reads the flow's synthesised netlist (`make logic-netlist`) in OpenSTA with the kit's tt Liberty, with the activity of every register and input taken from one LOCKED gating period of the logic bench's 125 MHz cold start, which `make build` records (`make power-trace`, into `build/power_trace/`).

The logic on transistors does not fit this machine: under signoff's corner header every kit transistor is its own subcircuit and model, about 0.55 MB each, so the 45,941 transistors of the synthesised netlist would need about 25 GB. The bench therefore prints each block's current and the logic's Liberty estimate, but no `power.total_mw`, and the power row stays on the pending list (design failures log).

| Block (signoff sim of 8b5ac67 at tt, schematic; logic from Liberty) | Budget (mA) | Measured (mA) |
|---|---|---|
| core | 2.5 | 2.517 |
| CML divider and converter | 1.0 | 1.086 |
| TSPC stages and retimer | 0.5 | 0.536 |
| output buffer | 1.2 | 1.246 |
| reference buffer, trim, injection drive, detector | 0.35 | 0.388 |
| bias | 0.15 | 0.139 |
| banks' code inverters and followers | | 0.131 |
| logic (4,141 cells in that hand synthesis; Liberty estimate) | 0.3 | 1.606 cells, 0.170 input pins |
| analog total | | 6.042 mA, 10.876 mW |
| with the logic's estimate | 6.0 mA, 10.8 mW | 7.82 mA, 14.07 mW |

The logic is five times its budget, because it grew to over 4,000 cells and 2.08 mW of its 2.89 mW is the flip-flops' clock pins.

## The noise bench and the jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter row is judged on an estimate from simulated sensitivities and .noise, never on the jitter of a noiseless run. The noise bench builds that estimate from five terms over 10 kHz to 62.5 MHz and sums them as a root sum of squares: the reference (100 fs rms, as the specification assumes), the oscillator's own noise high-passed by the injection, the reference buffer and pulse generator, the drift over each removed pulse, and the fine steps in LOCKED. It first makes the two kinds of the model bench's block runs whose figures it uses: the oscillator at the twelve codes that set the model's tank, which give the zero-error code (the code whose model frequency lies nearest 4.0 GHz) and the fine step there, and segment A's correction curve. The model bench's trim, divider and supply-pushing runs are left out. The pull of one pulse at the lock (`pull_at_lock`, beta) is that curve's slope at its lock point.

For the oscillator we measure the impulse sensitivity. `noise_isf.spice` runs the free-running oscillator at the zero-error code, pauses it once it has settled, and forks it three times: once with no kick, and twice with 24 triangular charge kicks of 5 and 10 fC across the tank, one about every 5 ns and each 1/24 of a tank cycle later than the one before. A kick's phase step is read from the zero crossings in the last 2 ns before the next kick, against the run without kicks, and divided by the charge that the kick source really delivered. The two sizes must agree within 15% of the curve's rms (`isf_linearity`). At each kick's moment the run without kicks gives the tank voltages, and `noise_bias.spice` forces both tank nodes there and takes .noise of half the difference of their currents, with every device's share. Loading the kit's models costs about ten times one .noise run, so the deck is loaded once and forked, and each fork alters the forced voltages of its share of the points and then runs the deck's own .control commands. In runs of revisions 008245e and 4b74a6b at tt (`signoff sim`, schematic) every spectrum matched that of the earlier runs, one deck a point, within 2e-9 of its value, and every printed figure was unchanged. The noise near the carrier is weighted by the sensitivity squared over the cycle. Slow noise is weighted by the sensitivity's mean over the cycle, device by device, and the tail and bias noise counts as steered by the core to whichever side is conducting, because the sensitivity carries an in-phase part from the swing's effect on frequency. The locked phase is the free-running one through e[n+1] = (1 - beta) e[n] + w[n] at the reference rate, a high-pass with its corner near beta f_ref / 2 pi (`injection_corner_mhz`).

The reference path takes the same approach on segment A's pulse generator (`noise_path.spice`, `noise_path_bias.spice`, the reference itself forced as ideal). Each of its 17 timed nodes takes a 0.3 fC kick at six moments spread over 1.5 transition times either side of its own edge, each in its own fork of one paused transient that ends 50 ps after the pulse's fall or its own kick, and the shift of the pulse's centre gives the node's sensitivity. With every timed node forced at its voltage at that moment, .noise gives the node's noise current. White noise adds over the edge in power and slow noise in amplitude, and the pulse's timing reaches the locked phase through the injection's low-pass, beta / (1 - (1 - beta) z^-1). The removed-pulse term takes one fine step of residual: the edges drift by the fine step times T_ref over the cycle without a pulse, and each later pulse takes back beta of that, once in 256 cycles.

The fine-step term is the phase that each change of code moves in LOCKED, df * T_ref / beta, at the rate of the model's own code sequence. That sequence is a recorded run of `make finestep`, not a simulation in CI, because the model draws every 4 GHz edge and 20 ms of LOCKED takes about 2,200 CPU-seconds a case. `tools/finestep.py` makes the model bench's block runs at the corner, builds the logic bench with their figures, and holds the real logic in LOCKED for 20 ms twice, side by side. One case keeps conditions constant. In the other the sample path drifts as a triangle of plus and minus 50 ps at 0.01 ps/us, which keeps the trim inside its range. Only the code changes are written, to `doc/finestep_CORNER.txt`, whose header gives the revision, seed, model parameters, detector noise, run length and CPU seconds. The noise bench reads the record of its corner, scales each change by its frequency step times T_ref / (beta f), sums the sequence over the band with `step_sequence`, and prints `fine_step_fs` (the larger case) and `jitter_ps`. A corner whose record is missing or unreadable fails the bench.

The detector model can shift each sampling moment by a Gaussian draw (`DETECTOR_NOISE_PS`, seeded by `DETECTOR_SEED`), so that the code sequence is not a noiseless one. It is 0 by default, which leaves every logic and model case as it was. `make finestep` sets it from `benches/bbpd_noise.spice`, which runs .noise of the StrongARM pair with the clock high and both outputs held at vdd, the bias at which a decision starts. The input-referred density is integrated through a 10 ps integration (a sinc squared response), which errs high, and divided by the slope of div2 at its crossing in the model bench's divider deck.

So far only tt is recorded (`doc/finestep_tt.txt`, `make finestep` of revision 4a4a85a, model with the real logic, block figures from a model bench run of 902d98e at tt, seed 1). The detector noise there is 2.77 mV, or 0.244 ps at 11.4 mV/ps. In 20 ms of LOCKED neither case changed the code (coarse 11, fine 40 throughout, lock held in every clk_log cycle), so the fine-step term at tt is 0 fs, and the phase per code there is 2.20 ps. Each case took about 2,500 CPU-seconds and the pair 51 minutes of wall time on a shared machine. The file logs code changes only, so it does not show how the trim followed the drift. The ss_hot run was stopped unfinished to free cores, and ff_cold was not run, so the noise bench still fails at those corners for want of a record. With the record the noise bench at tt (`signoff sim ... noise --corner tt`, revision 2bfc1ad, schematic, estimate, 577 CPU-seconds) printed `noise.fine_step_fs` = 0 and `noise.jitter_ps` = 0.357, and its other terms repeat the table below. It was not rerun at ss_hot or ff_cold.

Figures of `signoff sim signoff/turvane.toml noise --corner CORNER` (schematic, estimates), revision 8f18062 at tt and ff_cold and 940de81 at ss_hot, one bench at a time with TURVANE_JOBS=2:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| noise.reference_fs (assumed) | 100 | 100 | 100 |
| noise.oscillator_fs | 186 | 232 | 188 |
| noise.reference_path_fs | 275 | 369 | 287 |
| noise.removed_pulse_fs (one fine step of residual) | 82 | 156 | 97 |
| noise.fine_step_fs (recorded code sequence, 2bfc1ad at tt) | 0 | not recorded | not recorded |
| noise.known_terms_fs (root sum of squares of the above) | 357 | 474 | 370 |
| noise.coarse_zero / fine_zero | 11 / 40 | 6 / 42 | 15 / 34 |
| noise.fine_step_mhz (model tank at the zero-error code) | 0.581 | 0.974 | 0.721 |
| noise.pull_at_lock (segment A) | 0.529 | 0.364 | 0.610 |
| noise.phase_per_code_ps | 2.20 | 5.35 | 2.36 |
| noise.free_dbc_1mhz / locked_dbc_1mhz (dBc/Hz) | -100.7 / -121.2 | -100.3 / -117.6 | -100.2 / -121.9 |
| noise.isf_rms_rad_per_fc | 7.16e-4 | 8.40e-4 | 6.55e-4 |
| noise.isf_linearity (5 against 10 fC) | 0.075 | 0.101 | 0.101 |
| noise.pulse_white_fs (pulse timing, before the low-pass) | 363 | 562 | 396 |
| noise.cpu_s / wall seconds | 720 / 426 | 743 / 439 | 615 / 361 |

![Phase noise by source at tt](doc/noise_tt.png)

The plot is made from the run's phase_noise.csv by `python3 doc/plot_noise.py PHASE_NOISE_CSV doc/noise_tt.png TITLE`. At every corner the locked phase noise inside the band is set by the bias reference's flicker noise, which reaches the tank through the tail. What the bench leaves out: the tank's response to common-mode charge (only the differential sensitivity is measured), segment B (off in LOCKED), the settling of the lock phase after a fine step (taken as sudden, which errs high), and the fine steps themselves.

## The logic bench

The logic bench (`tb/tvn_logic_bench.sv`) closes the real logic, `tvn_logic` with its SPI register block, around the block models of `model/` at their typical figures. It configures the logic through SPI as a chip would (CODES and CTRL for a warm start, GEARS where a case needs other gears) and reads STATUS and FAILCODE back. The cases run one after another, each from a reset, and each prints its name, `pass` or `MISS`, its key times, and every failed check below it. The last lines are `logic.cases` and `logic.failures`, the number of cases that missed. Every case also checks that the lock pin is never high while the free-running error lies outside the model's lock range on that side (3.2 MHz with the tank above 32 times the reference and 10.4 MHz below it, from segment A's curve at tt) and that the output does not slip by a quarter period while locked. The supply pushing of the core model (-1.84 MHz per 10 mV, from the osc bench at tt) drives the push case.

The results below are from a `make logic-bench` hand run of this revision (model, with the real logic).

| Case | What it checks | Result |
|---|---|---|
| cold_start at 122.5, 125 and 127.5 MHz | SEARCH, PRESET, ACQUIRE and LOCKED in order within 20 us, lock held, code within a fine step and a half of the zero error, STATUS | pass, lock 8.38, 12.81 and 10.32 us after enable |
| out_of_range at 140 and 110 MHz | FAIL after a second search, FAILCODE 2 and 1, no pulse in FAIL | pass, FAIL 14.3 and 18.0 us after enable |
| free_error 0.9 and 1.5 times the lock range | warm start off by that much, lock held, never declared outside the lock range (DR-4) | pass both, LOCKED 20.7 us after the first ACQUIRE, after its timeout and a second search |
| harmonic_31 and harmonic_33 | stale codes lock injection on the wrong harmonic, the flag within 2.5 us, relock at 32 (DR-6) | pass, flags 1.29 and 1.21 us after ACQUIRE, relock 12.3 us later |
| ref_lost at window cycles 4, 40 and 62 | flag within 0.2 us, codes and state held, no harmonic flag, SEARCH and relock on return (DR-7) | pass, flag 0.137 to 0.138 us after the first missing edge |
| pushed_out_of_lock | a supply step of 1.25 times the lock range drops lock within 2.5 us, then relock (DR-8) | pass, lock dropped 1.33 us after the push |
| edge_at_trim_0 and edge_at_trim_255 | the divided edge 1 ps inside each end of the trim, lock with the trim off its ends (DR-2) | pass |
| edge_at_coarse_trim_boundary | the edge 0.5 ps below coarse trim 2, no trim move over 3 ps in lock (DR-15) | pass |
| gear_period_511 | both gears at period 511, one removed pulse every 511 cycles in lock, tracking on (DR-17) | pass |
| offset -2 to +2, at gate periods 8 and 9 | warm start a few codes off, end within a fine step and a half, no step against the drift or away from the two codes around the zero error (DR-17) | pass |
| sample_path_warming, at gate periods 8 and 9 | in LOCKED the sample path slows by 38 ps over 30 us (4 ps/us at first) while the trim follows and the track gear runs at the acquire gear's figures, lock held, end within a fine step and a half, no step against the drift or away from the two codes around the zero error (DR-17) | pass in a hand run of `make logic-bench` (model), 90 and 74 steps, fine 18 at the end |

The trim cases move the sample path's fixed delay of the model, so the bench holds four model copies and powers only the one that the case uses. The warming cases need a delay that changes during the case, so they force the running copy's delay to the model's law plus the drift, after checking that law against the model at the locked trim. The default track gear takes about 0.5 ms for one window, so these cases set it to two removed pulses, a depth of 2 and a band of 1, at period 8 or 9.

The planted fault `same_trim_removed` (`tests/faults/`) lets the trim move between the reference and the gated sample. Each gated decision then compares two trims, and tracking chases the trim's dither instead of the frequency error. In the offset cases that walk ends anywhere from fine 17 to 20 (0.80 to -0.90 MHz) when LOCKED is declared, so whether they catch the fault hangs on the start phase. The warming cases catch it. In hand runs of `make logic-bench` with the fault applied (model), sample_path_warming_period_9 took 15 steps away from the two codes around the zero error, both alone and after the other cases, and sample_path_warming took 6 alone and 1 after the other cases.

## The logic flow

The tracking logic (`tvn_logic`, the files of `rtl/files.f`) goes through the stock OpenROAD flow of the design machines on sky130hd. `make flow` runs `flow/run.sh`, which calls the flow's own Makefile with `flow/config.mk` in a work folder outside the sources (`build/flow/orfs`, or signoff's run folder), from synthesis through floorplan, placement, clock tree and global and detailed routing, with four router threads (`FLOW_CORES` sets another count). Synthesis reads the SystemVerilog with Yosys's built-in `read_slang` and runs with `-noabc` in Yosys's own script, because the flow's later ABC pass maps adders better. The flow repairs timing at both of its corners, with a setup and hold margin of 0.1 ns. The flow's `make lvs` is not used, because it fails as installed on sky130hd.

Global routing searches every pin's access points and keeps them current while it repairs timing, and it saves them in its database. The first detailed routing pass takes them from there (`-no_pin_access`, added by `flow/pin_access.tcl`) instead of searching a second time, which was about a sixth of the bench's CPU time. Diodes that antenna repair inserts after that pass have no access points yet, so every later pass searches again, as the stock flow does. The router's own DRC and antenna checks still judge the finished route. On revision 008245e the routed layout came out the same as with the second search, with an identical DEF.

After routing, `flow/timing.tcl` loads the routed database in a fresh OpenROAD session with the flow's slow and fast Liberty files, extracts the routed wires with the platform's OpenRCX rules, reads the SDC that the flow wrote at routing, and prints the worst setup and hold slack at each corner. It writes the SDC back out as the timer holds it, and `turvane/flow.py` reads the derate from that file, so the printed derate is the one applied and not a constant. `turvane/flow.py` also reads the route step's metrics for the DRC and antenna counts and prints the bench's figures. A failed flow step, a missing report, a corner without a slack or an unreadable line stops the bench with an error.

| Corner | Liberty | Why |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | the kit has no slow library at 1.71 V, so we time at 1.60 V, below the supply range |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | fast process, cold, above the supply range |

Both corners use the same nominal extraction rules. The derate is 5% early and late on cell and net delays (`set_timing_derate` in the SDC).

### Constraints

`flow/tvn_logic.sdc` holds the constraints. clk_log is timed at 8 ns, its shortest cycle, which comes right after a sync request (the retimer bench's shortest such cycle is 8.96 ns at tt and ff_cold). ref_clk is timed at 7.843 ns, the 127.5 MHz top of the reference range. Both clocks get 0.1 ns of setup and 0.05 ns of hold uncertainty. The two domains meet only through two-flop synchronizers, toggle handshakes and Gray-coded words, so they are asynchronous clock groups.

| Port | Constraint | Reason |
|---|---|---|
| rst_n | false path | it only reaches the reset synchronizers |
| spi_sclk, spi_csn, spi_mosi | false path | oversampled by two-flop synchronizers on clk_log, with the SPI clock at most an eighth of clk_log, so spi_sclk is data here and never a clock |
| early | input, 0.3 to 5.0 ns after ref_clk | the detector decides at most 4 ns after the trimmed sample edge, which trails ref_buf by up to 0.6 ns |
| phase[2:0] | input, 0.2 to 1.0 ns after ref_clk | captured on ref_buf retimed by div2 |
| inj_en, inj_boost | output, 1.0 ns before the falling ref_clk edge | the reference buffer retimes them on that edge |
| trim[7:0] | output, 1.0 ns before the rising ref_clk edge | the sample trim must settle before the next sample |
| coarse, fine, sync_req, lock, fail, spi_miso | output, 2.0 ns before the next clk_log edge | a quarter cycle for the kit buffers and wires to blocks that clk_log does not clock |

Inputs are driven by sky130_fd_sc_hd__buf_2 and every output carries 10 fF.

### Results

A `make flow` hand run of revision 3fcb570 (routed netlist, wires extracted by OpenRCX) printed:

| Figure | Limit | Value |
|---|---|---|
| flow.route_violations (DRC and antenna) | at most 0 | 0 |
| flow.setup_slack_ns (slow / fast) | at least 0 | 0.166 (0.166 / 1.872) |
| flow.hold_slack_ns (slow / fast) | at least 0 | 0.092 (0.166 / 0.092) |
| flow.derate_pct | at least 5 | 5 |
| flow.cells (without taps and fillers) | | 4,795 |
| flow.area_um2 (those cells) | | 49,814 |
| flow.cpu_s / flow.wall_s | | 2,160 / 1,234 |

`signoff sim signoff/turvane.toml flow` on revision a9e6445 printed the same figures, judged all four flow rows met, and took 1,512 seconds of wall time and 2,526 CPU-seconds. In a `signoff sim` flow run of 008245e, which gave the same slacks, the worst setup path at the slow corner ran from drift_latest[3] to preset_moves[1] (the recovery check of the negative-edge trim register had 2.76 ns), and the worst hold path at the fast corner ends in the monitor's window register. The synthesised netlist before placement holds 4,458 cells in 44,689 um2. Global routing (4.3 minutes) and detailed routing (13.9 minutes) take most of the wall time, about half of each in the router's pin access, on a machine shared with other runs.

The first pass of the flow missed 8 ns at the slow corner by 5.5 ns, so four paths of the logic now take more registers (design failures log). The logic bench, the unit testbench and the reset test pass on the changed logic.

| Path | Change | Effect on the sequence |
|---|---|---|
| PRESET's multiply into the new fine code | two partial products, their sum and the new code are registered | PRESET decides three clk_log cycles after its count |
| measured fine step (the change in count against the change in code) | sizes and signs of both changes registered every cycle | none, the count is held for at least two cycles before it is read |
| next sample-trim move | both outcomes registered a cycle ahead, every step size taken both ways in parallel | none, every move is followed by a cycle without one |
| tracking steps | the fast and slow events and the step decision registered | a fine step reaches the codes two clk_log cycles after its event |

### Synthesised netlist

`make logic-netlist` runs the flow's synthesis alone with the same configuration and leaves the netlist on sky130_fd_sc_hd cells at `build/flow_synth/tvn_logic.v`, for simulating the logic on the kit's transistor-level cells. It takes about 30 seconds, so `make build` includes it.

