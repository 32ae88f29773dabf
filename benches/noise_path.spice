Turvane reference path: reference buffer and pulse generator in LOCKED, with charge kicks on its timed nodes

.param f_ref=125e6 step=1p stop=1u tank_cm=0.56

Vdd vdd 0 {vdd}
Vss vss 0 0
Vinj_en inj_en vss {vdd}
Vinj_boost inj_boost vss 0

* reference through 50 ohm with 100 ps edges, first rising at 2 ns
Vref ref_src vss PULSE(0 {vdd} 2n 100p 100p {0.5/f_ref-100p} {1/f_ref})
Rref ref_src ref_in 50

* blocks
Xrefbuf vdd vss ref_in inj_en inj_boost inj_pulse inj_pulse_boost ref_buf tvn_refbuf
* The switch's channel sits at the tank's common mode, where its gates load the pulse.
Vtank tank vss {tank_cm}
Xinj tank tank inj_pulse inj_pulse_boost vss tvn_inj

* loads and wire estimates, as in the top netlist
Cref_buf ref_buf vss 30f
Cwire_inj_pulse inj_pulse vss 4f
Cwire_inj_pulse_boost inj_pulse_boost vss 4f

* charge kicks
* Held at zero here. The bench sets one of them in each branch of the paused run with alter.
Ikick_ref_b vss xrefbuf.ref_b PULSE(0 0 1 10p 10p 0 8n)
Ikick_ref_buf vss ref_buf PULSE(0 0 1 10p 10p 0 8n)
Ikick_delay0 vss xrefbuf.delay0 PULSE(0 0 1 10p 10p 0 8n)
Ikick_delay1 vss xrefbuf.delay1 PULSE(0 0 1 10p 10p 0 8n)
Ikick_delay2 vss xrefbuf.delay2 PULSE(0 0 1 10p 10p 0 8n)
Ikick_sharp_1 vss xrefbuf.sharp_1 PULSE(0 0 1 10p 10p 0 8n)
Ikick_sharp_2 vss xrefbuf.sharp_2 PULSE(0 0 1 10p 10p 0 8n)
Ikick_sharp_3 vss xrefbuf.sharp_3 PULSE(0 0 1 10p 10p 0 8n)
Ikick_edge_b vss xrefbuf.edge_b PULSE(0 0 1 10p 10p 0 8n)
Ikick_edge vss xrefbuf.edge PULSE(0 0 1 10p 10p 0 8n)
Ikick_drive_b vss xrefbuf.drive_b PULSE(0 0 1 10p 10p 0 8n)
Ikick_width vss xrefbuf.width PULSE(0 0 1 10p 10p 0 8n)
Ikick_width_b vss xrefbuf.width_b PULSE(0 0 1 10p 10p 0 8n)
Ikick_width_sharp vss xrefbuf.width_sharp PULSE(0 0 1 10p 10p 0 8n)
Ikick_late vss xrefbuf.late PULSE(0 0 1 10p 10p 0 8n)
Ikick_stop vss xrefbuf.stop PULSE(0 0 1 10p 10p 0 8n)
Ikick_inj_pulse vss inj_pulse PULSE(0 0 1 10p 10p 0 8n)

* KLU for the transient; the noise deck keeps the default solver
.option klu
.options method=trap
.tran {step} {stop} 0 {step}
.end
