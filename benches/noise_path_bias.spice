Turvane reference path noise at one moment of the pulse: timed nodes forced, .noise of their weighted currents

.param tank_cm=0.56 v_ref_in=0 fstart=1e4 fstop=1e10
.param v_ref_b=0 v_ref_buf=0 v_delay0=0 v_delay1=0 v_delay2=0 v_sharp_1=0 v_sharp_2=0 v_sharp_3=0 v_edge_b=0 v_edge=0 v_drive_b=0 v_width=0 v_width_b=0 v_width_sharp=0 v_late=0 v_stop=0 v_inj_pulse=0
.param g_ref_b=0 g_ref_buf=0 g_delay0=0 g_delay1=0 g_delay2=0 g_sharp_1=0 g_sharp_2=0 g_sharp_3=0 g_edge_b=0 g_edge=0 g_drive_b=0 g_width=0 g_width_b=0 g_width_sharp=0 g_late=0 g_stop=0 g_inj_pulse=0
.csparam fstart={fstart}
.csparam fstop={fstop}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vinj_en inj_en vss {vdd}
Vinj_boost inj_boost vss 0

* The reference itself is forced, since its own jitter is a term of its own.
Vref ref_in vss {v_ref_in}

* blocks
Xrefbuf vdd vss ref_in inj_en inj_boost inj_pulse inj_pulse_boost ref_buf tvn_refbuf
Vtank tank vss {tank_cm}
Xinj tank tank inj_pulse inj_pulse_boost vss tvn_inj

* loads and wire estimates, as in the top netlist
Cref_buf ref_buf vss 30f
Cwire_inj_pulse inj_pulse vss 4f
Cwire_inj_pulse_boost inj_pulse_boost vss 4f

* timed nodes forced at the transient's voltages
* Each source takes the noise current into its node, and sense sums those currents with the bench's
* weights, which are the pulse's time shift per unit of charge on each node at that moment.
Vforce_ref_b xrefbuf.ref_b vss {v_ref_b}
Vforce_ref_buf ref_buf vss {v_ref_buf}
Vforce_delay0 xrefbuf.delay0 vss {v_delay0}
Vforce_delay1 xrefbuf.delay1 vss {v_delay1}
Vforce_delay2 xrefbuf.delay2 vss {v_delay2}
Vforce_sharp_1 xrefbuf.sharp_1 vss {v_sharp_1}
Vforce_sharp_2 xrefbuf.sharp_2 vss {v_sharp_2}
Vforce_sharp_3 xrefbuf.sharp_3 vss {v_sharp_3}
Vforce_edge_b xrefbuf.edge_b vss {v_edge_b}
Vforce_edge xrefbuf.edge vss {v_edge}
Vforce_drive_b xrefbuf.drive_b vss {v_drive_b}
Vforce_width xrefbuf.width vss {v_width}
Vforce_width_b xrefbuf.width_b vss {v_width_b}
Vforce_width_sharp xrefbuf.width_sharp vss {v_width_sharp}
Vforce_late xrefbuf.late vss {v_late}
Vforce_stop xrefbuf.stop vss {v_stop}
Vforce_inj_pulse inj_pulse vss {v_inj_pulse}
Hsense_ref_b sense_0 vss Vforce_ref_b {g_ref_b}
Hsense_ref_buf sense_1 sense_0 Vforce_ref_buf {g_ref_buf}
Hsense_delay0 sense_2 sense_1 Vforce_delay0 {g_delay0}
Hsense_delay1 sense_3 sense_2 Vforce_delay1 {g_delay1}
Hsense_delay2 sense_4 sense_3 Vforce_delay2 {g_delay2}
Hsense_sharp_1 sense_5 sense_4 Vforce_sharp_1 {g_sharp_1}
Hsense_sharp_2 sense_6 sense_5 Vforce_sharp_2 {g_sharp_2}
Hsense_sharp_3 sense_7 sense_6 Vforce_sharp_3 {g_sharp_3}
Hsense_edge_b sense_8 sense_7 Vforce_edge_b {g_edge_b}
Hsense_edge sense_9 sense_8 Vforce_edge {g_edge}
Hsense_drive_b sense_10 sense_9 Vforce_drive_b {g_drive_b}
Hsense_width sense_11 sense_10 Vforce_width {g_width}
Hsense_width_b sense_12 sense_11 Vforce_width_b {g_width_b}
Hsense_width_sharp sense_13 sense_12 Vforce_width_sharp {g_width_sharp}
Hsense_late sense_14 sense_13 Vforce_late {g_late}
Hsense_stop sense_15 sense_14 Vforce_stop {g_stop}
Hsense_inj_pulse sense sense_15 Vforce_inj_pulse {g_inj_pulse}
* .noise needs an input source, and this one reaches nothing
Vinput input vss 0 ac 1
Rinput input vss 1k

* The default solver, because KLU breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vinput dec 4 $&fstart $&fstop
setplot noise1
wrdata noise.txt onoise_spectrum
quit
.endc
.end
