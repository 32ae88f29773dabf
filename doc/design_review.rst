Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and worked
concrete cases by hand and in short Python models. Each fault they could show is listed below with the
change it caused and the run that covers it. Rows marked *not built yet* name a bench that is on the
pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Forty full-size fine units at tap 2 load the line so much that one fine step grows to 0.05 to 0.056
       of a coarse step at ss_hot.
     - blocks
     - Half-size unit, coarse codes of two units, 63 fine units in binary groups.
     - osc bench rows fine_to_coarse, fine_step_min, fine_step_max and fine_span at every corner.
       The monotonic row: the mismatch bench osc_mono, three fixed seeds at every corner.
   * - DR-2
     - A 94 ps trim leaves 62% of divider offsets with no edge in reach, so the alignment never settles.
     - blocks
     - Trim of 2 coarse bits of 62.5 ps and 6 fine bits of 1.5 ps (about 282 ps), sign flip at an end.
     - trim bench (range and both step sizes at every corner), and logic-bench cases edge_at_trim_0 and
       edge_at_trim_255.
   * - DR-3
     - A shorting pulse pulls at most a quarter cycle per reference period, so a 40 MHz lock range
       needs pulses wide enough to collapse the swing.
     - blocks
     - Lock range 15 to 20 MHz, pulses of 35 to 60 ps, spur read after the limiting output buffer.
     - inj bench (pulse width and lock range at every corner) and the spur bench (row ref_spur).
   * - DR-4
     - A 64-cycle edge count resolves only 31 MHz, so the search ends far off and lock is declared on a
       slipping output.
     - blocks
     - Search and PRESET count divide-by-2 cycles between retimed reference edges. Lock needs a window
       pair summing to 256 and a divider that drifts by at most one divide-by-2 cycle over that pair.
     - Logic-bench cases free_error_0.9_lock_range and free_error_1.5_lock_range (below the table), and
       the logic testbench's divider drift cases, and the model bench's cold starts at every corner.
   * - DR-5
     - A track gear of 256 gated cycles and depth 16 steps the fine code every 33 us, a 15 kHz limit
       cycle in the jitter band.
     - degrades stretch
     - Track gear G = 256, M = 256 with a dead band.
     - The tracking logic implements both gears. The step interval in LOCKED is the recorded code
       sequence of make finestep (tt recorded; ss_hot and ff_cold *not built yet*), which the noise
       bench's jitter row reads.
   * - DR-6
     - From a 31st-harmonic lock the old CHECK state could not reach the 32nd, so a good reference
       ended in FAIL.
     - degrades self-test
     - A wrong harmonic returns to SEARCH; FAIL only when a fresh search fails.
     - Logic-bench cases harmonic_31 and harmonic_33, and out_of_range_140MHz and out_of_range_110MHz
       for FAIL.
   * - DR-7
     - A reference lost mid-window reads 64 to 125 and raises the harmonic flag first.
     - minor
     - Activity detector on reference-domain toggles; the harmonic flag needs the reference present.
     - Logic-bench cases ref_lost_window_cycle_4, ref_lost_window_cycle_40 and ref_lost_window_cycle_62.
       The refloss_flag row: the model bench at every corner.
   * - DR-8
     - A 50 MHz error slipping at 40 MHz reads 126.7 and keeps the lock bit.
     - blocks
     - Loss of lock on a window pair that does not sum to 256, a trim at an end, or a stuck detector.
     - Logic-bench case pushed_out_of_lock.
   * - DR-9
     - The transistor loop from CHECK takes 6.1 us, about 45 minutes a corner.
     - degrades CI
     - The loop bench starts in ACQUIRE two fine codes off with a 90 degree phase error.
     - loop bench, which prints its CPU seconds at every corner. The whole transistor loop measured
       about 4 s of CPU per simulated ns, so the bench uses the specification's two-run form (see the
       design failures).

A window pair counts reference edges, so it cannot see an output that slips by less than 32 output
cycles in a pair. With the measured correction curve in the injection model the lock range is 3.17 MHz
with the tank above 32 f_ref and 10.39 MHz below it. In the logic bench run before the fix (model) a
warm start 15.47 MHz slow (-1.49 of the range) still read pairs of 256 and entered LOCKED 2.28 us after
ACQUIRE, and the output then wandered 9.0 ns (36 output cycles) while the lock pin was high. A warm
start 3.00 MHz fast (0.95 of the range) is inside the range, but the two pulses that the acquire gear
removes at each gate let the phase pass the unstable point of the correction curve, so the output
slipped half a cycle at most gates. The divided edge kept jumping away from the trim, tracking moved the
code once by chance, and LOCKED came 3.29 us after ACQUIRE. In LOCKED the trim walked to its end to find
the edge again, and the push and the detector hold dropped lock 2.5 us later.

The lock detector now reads the divider as well. The reference side sums each cycle's divider error (the
change of the retimed divider phase that SEARCH counts), clipped to one either way, and the monitor
reads the running sum through a Gray code as it reads the edge count. A pair passes only if that sum
moved by at most one, which allows for a reference edge that sits on a div2 edge at the retimer. An
output that slips by four output cycles (two divide-by-2 cycles) or more in a pair can then neither
enter nor keep LOCKED. A slower slip moves the divided edge by 125 ps at each half cycle, which the trim
needs more than 64 samples to follow, so the detector hold catches it. The test adds no time, and the
warm starts still enter LOCKED 2.27 us after ACQUIRE. In the logic bench run of this revision (model)
both DR-4 cases pass. Their loops stay in ACQUIRE until it times out, search again and lock at the
zero-error code 20.7 us after the first ACQUIRE (16.1 us before PRESET took more than one count, DR-23).
Hand runs of the free-error case from 1.01 to 2.0 times the lock range on either side (model, 33 starts)
declared no lock, where the previous logic declared one in every start. Starts from about 0.8 of the
range on either side still slip at the acquire gear's gates and lock only after that second search.

Second review
-------------

A second reading of the plan and the specification, again without simulation, raised five more cases.
Each is kept here with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Case
     - Failing case
     - Status
     - Covered by
   * - R2-1
     - After the sync request a logic cycle can be cut to 8 ns, so one window pair spans 255 reference
       cycles and the loss-of-lock rule drops a good lock. Jitter or drift moving a read across a Gray
       counter transition does the same later.
     - Fixed in the logic. The monitor restarts its windows after the sync, and enters and leaves lock
       on a pair total within one count of 256.
     - Logic testbench cases: LOCKED held across its own sync, and lock held with clk_log sampling on
       reference edges with 60 ps of jitter.
   * - R2-2
     - With only one divided edge in reach near an end of the trim, warming moves the edge past the end,
       and "trim at an end" then drops a good lock.
     - Fixed in the logic. A single push into an end flips the alignment to the other edge and keeps
       lock; two pushes in a window pair drop it. The trim range is held above 255 ps by the row
       trim_range.
     - trim bench (range at every corner); logic testbench case of one trim-end push in lock.
   * - R2-3
     - Starting two fine codes off, injection alone passes the lock rows even with tracking dead or
       reversed.
     - Fixed in the definition: loop.locked also needs the fine code to end within one code of the
       zero-error code, which the bench measures on the transistor oscillator, and the model bench runs
       both sides. The transistor loop itself is not locked yet, and its other side and second
       divide-by-2 polarity are pending.
     - loop bench (fine_from_zero), model bench (cases fine +2 and fine -2).
   * - R2-4
     - After a sync reset the TSPC chain ripples a rising edge through every stage, so clk_log rises
       4 to 5 ns after the reset instead of 8 ns.
     - The logic raises the sync request on entering LOCKED, and its windows restart afterwards. The
       shortest clk_log cycle over every sync phase on transistors is not run yet.
     - Pending (sync_request).
   * - R2-5
     - If the detector samples after the next injection pulse, the pulse removes 80 to 90% of the drift
       and tracking stalls.
     - Handled: the reference buffer delays the pulse past the sample edge at the trim's top. The loop
       bench measures the margin on transistors at every corner with the trim at all ones.
     - loop bench (sample_margin_ps) and the row sample_before_pulse.

Review of the first transistor loop
-----------------------------------

The first loop landed unlocked. Its review read the netlists, benches, logic and waveforms, ran short
cases at tt and at two crossings, and changed the plan where the circuit could not meet it. The figures
that cover each finding are printed by the named bench at every corner; the README's results table gives
them for this revision with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - The tail at the bottom put the tank's common mode at 1.06 to 1.18 V, so the injection switch had
       a negative overdrive and one pulse moved the phase by under 0.4 degrees.
     - blocks
     - PMOS current source at the top, low-threshold NMOS pair with its sources on vss, low-threshold
       48 um switch. The divider's clock pair and the output buffer are AC-coupled.
     - inj bench: tank_cm_v, switch_ohm, switch_vth_v, the correction terms corr_offset_deg,
       corr_sin_deg and corr_cos_deg, and lock_low_mhz and lock_high_mhz, each side on its own.
   * - DR-11
     - The pulse at the switch gates peaked at 78% of vdd and was triangular, yet passed the width rows.
     - blocks
     - Pulse formed at low load, gates driven from a single-PMOS final stage on its own decoupled supply.
     - inj bench: gate_peak_share (row gate_peak) and conduct_ps beside pulse_ps.
   * - DR-12
     - The tail gate's 36 kohm filter made the frequency creep for 100 ns after start-up, and the benches
       read it early.
     - blocks
     - Tail gate filtered by 0.7 kohm into the tail's own gate capacitance (about 3 ns). The divider's
       clock bias and the bank plate bias were made faster too (the slowest node settles with 4.5 to
       7.1 ns over the corners). Benches wait before they read.
     - osc bench: drift_fine_steps (row settle_drift); inj bench: free_drift_mhz (row
       inj_settle_drift); loop bench: free_drift_mhz of the fit run.
   * - DR-13
     - The loop chose its code with the analytic trapezoidal correction and ran without it, 5.2 MHz apart.
     - blocks
     - The zero-error code, the fitted oscillator and the lock runs use raw frequencies at the loop's 5 ps
       step.
     - Test tests/test_loop.py (the code choice uses the decks' step); loop bench search_error_mhz.
   * - DR-14
     - The transistor run did not start in lock and judged the pull-in transient.
     - blocks
     - The first pulse is landed at the lock phase of the run's code. A landing run of the whole deck
       stops just before the first enabled pulse and gives the tank's phase there, the measured
       correction curve gives the lock phase of the code, and the reference is shifted to match. The
       sign is judged only when the pulses find the tank within 0.02 cycles.
     - loop bench: transistor_start_error_deg, transistor_phase_hold_deg, transistor_correction_sign.
   * - DR-15
     - The trim's coarse step is 80 to 197 ps against 62.5 ps planned.
     - degrades
     - Fine trim codes per coarse trim step are a parameter of the logic (a GEARS field once the register
       block exists). The trim bench prints the overlap.
     - Row trim_overlap; logic testbench case across a coarse trim boundary and logic-bench case
       edge_at_coarse_trim_boundary.
   * - DR-16
     - Off bank switches saw up to 2.4 V at ff_cold with their plates at vdd.
     - degrades
     - Off plates biased at vdd less one VGS by a follower, on plates pulled to vss.
     - osc bench: terminal_max_v (row device_voltage).
   * - DR-17
     - The gate counter was narrower than its period, and the testbench missed a removed alignment rule.
     - blocks
     - Counter as wide as the period; cases at the largest period and at 0, 1 and 2 codes either side.
     - Logic testbench (154 checks; the mutation fails 13 of them at gate period 9), and logic-bench
       cases gear_period_511, offset_minus_2 to offset_plus_2, the same at gate period 9, and
       sample_path_warming at gate periods 8 and 9. The planted fault same_trim_removed makes both
       warming cases step away from the two codes around the zero error, 15 times at gate period 9
       and 1 to 6 times at period 8 (hand runs of the logic bench, model).
   * - DR-18
     - A top current source alone leaves the common mode near 0.9 V, and 15 MHz of lock range costs the
       spur.
     - blocks
     - Low-threshold NMOS pair. The switch has two segments: segment A (two 24 um halves) alone in
       LOCKED, sized by the spur row, and segment B (two 48 um halves) beside it in ACQUIRE for capture.
       The 15 MHz lock range row stays pending while missed.
     - The inj bench prints tank_cm_v and the lock range with both segments and the curve of segment A
       alone (names ending in ``_locked``). The spur bench runs segment A alone. Figures below.
   * - DR-19
     - A PMOS tail turns supply droop into frequency.
     - degrades
     - Tail gate filter referenced to vdd through the tail's own gate capacitance; the bias is
       referenced to vdd; the pulse driver has its own decoupled supply.
     - osc bench: pushing_mhz_per_10mv. The spur bench runs on an ideal supply, so its figure holds no
       droop.
   * - DR-20
     - The constant-gm reference stayed at zero current at ss, 1.71 V, -40 C, and the osc bench read a
       decaying ring.
     - blocks
     - A VGS over R reference on low-threshold devices with a start-up that lets go on current. The osc
       bench fails a code whose ring decays or whose core current is out of range.
     - bias bench rows bias_current and bias_start at every corner and at -40 and 125 C with 1.71 and
       1.89 V; tests of the decay and current checks in tests/test_tank.py.

The figures behind DR-10 to DR-20 are below, as printed by the named bench in the clean-clone sign-off
run of revision c68fe06 (schematic). The bias figures are the extremes over -40 and 125 C and 1.71 and
1.89 V at each corner.

.. list-table::
   :header-rows: 1
   :widths: 8 14 30 12 12 12

   * - Case
     - Bench
     - Figure
     - tt
     - ss_hot
     - ff_cold
   * - DR-10
     - inj
     - tank_cm_v (V)
     - 0.562
     - 0.551
     - 0.603
   * - DR-10
     - inj
     - switch_ohm (ohm)
     - 8.17
     - 14.06
     - 5.40
   * - DR-10
     - inj
     - switch_vth_v, threshold above the common mode (V)
     - 0.699
     - 0.683
     - 0.701
   * - DR-10
     - inj
     - corr_offset_deg, corr_sin_deg, corr_cos_deg (both segments)
     - 7.0, -38.2, -19.5
     - 1.7, -18.8, -12.9
     - 21.3, -54.3, -22.5
   * - DR-10
     - inj
     - lock_low_mhz, lock_high_mhz (both segments)
     - 6.23, 15.57
     - 6.60, 7.68
     - 6.51, 25.03
   * - DR-11
     - inj
     - gate_peak_share, conduct_ps, pulse_ps
     - 0.995, 38.4, 48.9
     - 0.972, 41.5, 56.1
     - 1.003, 33.8, 41.8
   * - DR-12
     - osc
     - drift_fine_steps
     - 0.0068
     - 0.0332
     - 0.0008
   * - DR-12
     - inj
     - free_drift_mhz
     - 0.0045
     - 0.0260
     - 0.0005
   * - DR-12
     - loop
     - free_drift_mhz (fit run, 10 ns windows)
     - 0.044
     - 0.094
     - -0.023
   * - DR-13
     - loop
     - search_error_mhz
     - 0.196
     - 0.372
     - 0.084
   * - DR-14
     - loop
     - transistor_start_error_deg, transistor_phase_hold_deg, transistor_correction_sign
     - 9.1, 2.54, 1
     - 10.9, 2.62, 1
     - 7.5, 2.22, 1
   * - DR-15
     - trim
     - coarse_step_min_ps, coarse_step_max_ps, overlap_min_ps
     - 80.0, 135.3, 23.3
     - 111.8, 197.7, 25.2
     - 57.4, 94.3, 21.3
   * - DR-16
     - osc
     - terminal_max_v (V)
     - 1.813
     - 1.722
     - 1.910
   * - DR-18
     - inj
     - corr_offset_locked_deg, corr_amplitude_locked_deg (segment A)
     - 9.9, 19.1
     - 4.9, 12.3
     - 14.4, 24.4
   * - DR-18
     - spur
     - ref_spur_dbc (segment A)
     - -44.9
     - -45.1
     - -46.7
   * - DR-19
     - osc
     - pushing_mhz_per_10mv
     - -1.78
     - -1.26
     - -2.32
   * - DR-20
     - bias
     - bias_ua, lowest and highest
     - 21.3, 25.2
     - 19.5, 23.1
     - 24.1, 28.4
   * - DR-20
     - bias
     - bias_start_ns, latest
     - 810
     - 862
     - 764

DR-17 is covered by the logic testbench and the logic bench, whose counts the README gives.

Changes from the loop at every corner
-------------------------------------

The loop at every corner changed the plan in two places, and the model bench at ss_hot in a third
(DR-23). The first two were reviewed against the same cases as the rows above.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - At ss_hot the trim's two dither positions lie 4.0 ps apart, and one skipped pulse at one or two
       codes off moves the divided edge by 1 to 2.1 ps, so gated decisions came one gate in four and
       tracking stalled two codes off.
     - blocks
     - The acquire gear removes two pulses in a row at each gate (GEARS0 acquire_skip, default 2), which
       doubles the drift at the gated sample. While the alignment still takes big steps the trim does not
       hold for the gate, so the search keeps its pace.
     - loop bench settling run at every corner; logic testbench cases "two pulses in 8 removed" and the
       alignment sweep.
   * - DR-22
     - In the acquire gear every gate lets the phase drift, and half a fine step of residual moves it 0.8
       to 1.05 ps, over the 1 ps of the lock condition.
     - blocks
     - LOCKED, entered on two windows summing to 256 with the trim off its ends and the detector
       dithering, selects the track gear (one pulse in 256) and drops the second injection segment. The
       settling run lasts 2.6 us so that its judged cycles fall in LOCKED, and loop.locked needs it.
     - loop bench (logic_locked, logic_locked_ns) at every corner; logic testbench LOCKED cases.
   * - DR-23
     - Near coarse 6 at ss_hot a fine code is 1.09 MHz against the 0.65 MHz that preset_factor assumes,
       so one PRESET move went 1.7 times too far and left the code six to nine codes past the zero
       error (6.0 to 9.1 MHz slow), outside segment A's 2.5 MHz. The cold starts at 125 and 127.5 MHz
       ended in FAIL and no harmonic or reference-loss case relocked (model bench hand run at ss_hot,
       model on schematic block runs).
     - blocks
     - PRESET measures its factor from its first move and repeats the count and move until a count is
       within one or a move within one fine code, with three moves at most. A move past the fine range
       on preset_factor tries the end of the range first.
     - model bench (row cold_start and the relocks of its harmonic and loss cases) at every corner;
       logic testbench cold starts at fine steps of 1.107 and 0.39 MHz and with a dead fine bank.

Review of the loop at every corner
----------------------------------

The loop locked at tt, ss_hot and ff_cold on schematic when this review read the netlists and ran cases
that the benches never ran: the loop at 122.5 and 127.5 MHz and from the other divider polarity, the
injection's correction curve by a second method, every block at the crossings, and the operating point of
every device at ss_hot and ff_cold. Rows marked *not built yet* name a part on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - The phase after a pulse was read 0.3 to 2.3 ns after it, while the tank still runs fast from the
       lost swing, so segment A's curve predicted 3.21 MHz below the tank at tt where a lock run at
       2.92 MHz slips.
     - degrades
     - The inj, loop and model benches read each step in the 2 ns before the next reference edge, and
       the inj bench finds each side of the lock range between a held and a slipping lock run.
     - inj bench lock_range and inj rows; loop bench model_agreement on the worse of a step 18
       degrees early and 18 degrees late; tests of the curve reader.
   * - DR-25
     - With the pulses running at ff_cold the retimer reached 2.27 V across a device, the TSPC stage
       2.17 V, the StrongARM's input pair drains 2.16 V, the CML divider's outputs 2.03 to 2.06 V, the
       output buffer 2.06 V and the pulse driver 1.952 V.
     - degrades
     - Clocked devices at the rail and capacitors on the stack nodes of the TSPC stages, weak-inverter
       keepers in the retimer, no drain reset in the StrongARM, the CML loads 0.16 V under vdd, and the output
       buffer on a local supply through 100 Ohm. Still open at tt and ff_cold (design failures log).
     - loop bench row loop_device_voltage over every device of the transistor run at every corner
       (pending where missed).
   * - DR-26
     - The retimer's request and delayed flops had no reset and were clocked only by the retimed
       reference, so with no reference the TSPC chain and clk_log could power up stopped.
     - blocks
     - Every state element of the retimer is reset at power-up, and the sync reset ends after 16
       divide-by-2 cycles.
     - retime bench row start_without_reference (supply ramp with the reference held low) at every
       corner.
   * - DR-27
     - The core tail ran at 41 to 44 times the bias diode against its comment's ratio, and the CML latch
       tail was in triode at ss_hot.
     - degrades
     - The core tail's comment gives its measured ratio, and the CML latch's clock pair is
       low-threshold, so its tail keeps its headroom at ss_hot.
     - div bench row latch_tail_margin at every corner.
   * - DR-28
     - The settling and transistor decks held an 8 ns reference period whatever the bench's reference,
       and a start 90 degrees from the lock phase tests one side only.
     - degrades
     - Both decks take the reference frequency as a parameter with every stop derived from its period,
       and the settling run starts 45 degrees early from two codes slower or late from two codes faster. The
       late start does not settle yet (pending loop_other_side).
     - make loop-cases (both starts at every corner, 122.5 and 127.5 MHz at tt), results in
       doc/loop_cases.txt.
   * - DR-29
     - Wire estimates were missing on vbp, vbn_cml, the code and trim buses, inj_en, inj_boost and
       sync_req, and counted twice on samp_clk and early.
     - degrades
     - One estimate on every net between blocks in the top netlist and in the benches that stand in
       for it, and estimates inside the cells on the fine node, the pulse lines and the divider outputs.
     - The netlists, read.
   * - DR-30
     - The specification's constant-gm bias did not start at ss, 1.71 V, -40 C on standard devices and
       spread 17 to 42 uA on low-threshold ones.
     - documented
     - The VGS-over-R reference stays, and the README states the departure and its reason.
     - bias bench rows bias_current and bias_start at every corner and at -40 and 125 C with 1.71 and
       1.89 V.
   * - DR-31
     - The extracted banks add about 180 fF (coarse) and 250 fF (fine), which took coarse 1 below
       4.08 GHz at ss_hot, and their unmerged switches made a tank run 4.6 times slower.
     - blocks
     - Simulate Magic's flat extraction of each drawn bank with each bit's parallel switches merged
       (make merged), which the bank configurations sign off, and recentre the tank on it.
     - bank benches' total capacitance of the merged and unmerged netlists; the osc bench on the
       extracted banks (*not built yet*, pending banks_in_loop: the loop missed lock at ss_hot on them).
   * - DR-32
     - The same revision's CI took 294 CPU-minutes on one host and 164 on another.
     - degrades
     - CI is judged by its wall time on a clean clone. The transistor run goes beside the settling run,
       the settling run takes a 40 ps step, and the lock-range search stops after four runs a side.
     - The wall time, CPU-minutes and each bench's cpu_s of the clean-clone run, in the README (57 minutes and 333 CPU-minutes for f408ea3).
   * - DR-33
     - At ff, 1.71 V, 125 C the switch is 11.35 ohm and the both-segment lock range 4.09 MHz, the
       weakest capture anywhere.
     - degrades
     - None yet. The crossing runs include the model bench's cold start there.
     - make crossings, model bench at ff, 1.71 V, 125 C: cold_start 15.41 us, met (doc/crossings.txt,
       schematic).
   * - DR-34
     - The drawn banks' small bits carry more plate bus per unit than the large ones, so the extracted
       fine steps ran 0.25 to 3.0 MHz.
     - blocks
     - Each bit's columns side by side with its plate resistors under them, so no plate runs to a
       bus, and short trim lines on the fine bank's larger bits.
     - bank benches' step spread rows (at most 5%, each bit on alone and off alone, every corner) on the
       extracted banks; the osc bench's fine-step rows on them (*not built yet*, pending banks_in_loop).
   * - DR-35
     - One fine code moves the lock phase by df * T_ref / beta, 2.0 to 6.8 ps, far more than the jitter
       budget assumed.
     - degrades
     - The jitter budget takes the phase per code and the step rate from the model's code sequence.
     - noise bench at every corner, its fine-step term from the recorded code sequences of make finestep
       (tt recorded; ss_hot and ff_cold *not built yet*, pending noise_budget).
   * - DR-36
     - Every settling run ended one code from the zero-error code, where the spur is about 4 dB worse
       than the spur row's premise at ss_hot.
     - degrades
     - None holds yet. A second removed pulse in the track gear cannot move the settled code, and a
       drift measurement in the acquire gear was dropped untested (design failures log).
     - loop bench row nearest_code at every corner (pending where missed).
   * - DR-37
     - A reference lost within 8 ns of the edge that captures sync_req left rst high and clk_log stopped.
     - degrades
     - The sync reset ends after 16 divide-by-2 cycles, which run without a reference.
     - retime bench rows reference_lost_in_sync and sync_cycle at every corner.
   * - DR-38
     - Hot, stack1's charge lifted each TSPC stage's x when z fell, and y drained within the half, so
       clk_log ran at the tank over 32.
     - blocks
     - The three slow stages hold a low x with a weak half keeper.
     - chain bench rows at 125 C, 1.71 to 1.89 V, every corner.
