* tvn_refbuf: reference input buffer, gated injection pulse generator
* Junctions: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2
* stripes (integer division), each stripe 0.29 um deep, so ad = 0.29*Wf*stripes, pd = 2*(Wf+0.29)*stripes.

.subckt tvn_refbuf vdd vss ref_in inj_en inj_boost inj_pulse inj_pulse_boost ref_buf

* input buffer
XMinput_n ref_b ref_in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, keeps the 50 ohm source's load light
XMinput_p ref_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS
XMbuffer_n ref_buf ref_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives about 30 fF of trim, retimer and logic
XMbuffer_p ref_buf ref_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS

* pulse gate
* A flip-flop samples inj_en on the falling edge of ref_buf, so the enable is settled for half a
* reference period before the next pulse and a pulse is either whole or absent.
* master, open while ref_buf is high
XMmaster_pass_n master ref_buf inj_en vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMmaster_pass_p master ref_b inj_en vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMmaster_n master_b master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XMmaster_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XCmaster master vss sky130_fd_pr__cap_mim_m3_1 W=2 L=4 ; clock feedthrough from the slow ref_b edge kept under the 1.95 V limit
* master keeper
XMmaster_keep_n master_keep master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and narrow, so the input gate overrides it
XMmaster_keep_p master_keep master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and narrow, so the input gate overrides it
XMmaster_hold_n master ref_b master_keep vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the keeper loop
XMmaster_hold_p master ref_buf master_keep vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the keeper loop
* slave, open while ref_buf is low
XMslave_pass_n slave ref_b master_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMslave_pass_p slave ref_buf master_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMslave_n en slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XMslave_p en slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XCslave slave vss sky130_fd_pr__cap_mim_m3_1 W=2 L=3 ; clock feedthrough from the slow ref_b edge kept under the 1.95 V limit
* slave keeper
XMslave_keep_n en_b en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds en_b against the kick from late's gates
XMslave_keep_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds en_b against the kick from late's gates
XMslave_hold_n slave ref_buf en_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the keeper loop
XMslave_hold_p slave ref_b en_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the keeper loop

* boost gate
* A second flop of the same build retimes inj_boost, so segment B's pulse is also whole or absent.
XMboost_master_pass_n boost_master ref_buf inj_boost vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMboost_master_pass_p boost_master ref_b inj_boost vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMboost_master_n boost_master_b boost_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XMboost_master_p boost_master_b boost_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XCboost_master boost_master vss sky130_fd_pr__cap_mim_m3_1 W=2 L=4 ; clock feedthrough from the slow ref_b edge kept under the 1.95 V limit
* master keeper
XMboost_master_keep_n boost_master_keep boost_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and narrow, so the input gate overrides it
XMboost_master_keep_p boost_master_keep boost_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and narrow, so the input gate overrides it
XMboost_master_hold_n boost_master ref_b boost_master_keep vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the keeper loop
XMboost_master_hold_p boost_master ref_buf boost_master_keep vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the keeper loop
* slave, open while ref_buf is low
XMboost_slave_pass_n boost_slave ref_b boost_master_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMboost_slave_pass_p boost_slave ref_buf boost_master_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMboost_slave_n en_boost boost_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XMboost_slave_p en_boost boost_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XCboost_slave boost_slave vss sky130_fd_pr__cap_mim_m3_1 W=2 L=3 ; clock feedthrough from the slow ref_b edge kept under the 1.95 V limit
* slave keeper
XMboost_slave_keep_n en_boost_b en_boost vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds en_boost_b against the kick from late_boost's gates
XMboost_slave_keep_p en_boost_b en_boost vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds en_boost_b against the kick from late_boost's gates
XMboost_slave_hold_n boost_slave ref_buf en_boost_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the keeper loop
XMboost_slave_hold_p boost_slave ref_b en_boost_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the keeper loop

* sample-before-pulse delay
XMdelay0_n delay0 ref_buf vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, a light load on ref_buf
XMdelay0_p delay0 ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS
XCdelay0 delay0 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5 ; damps the ref_buf kick on delay0, and adds delay
* delay cell 1
XMdelay1_n delay1 delay0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, so the MIM sets the delay
XMdelay1_p delay1 delay0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS
XCdelay1 delay1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=3.4 ; 30 fF, sets the sample-before-pulse delay
* delay cell 2
XMdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, so the MIM sets the delay
XMdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS
XCdelay2 delay2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=3.4 ; 30 fF, sets the sample-before-pulse delay

* edge restore
* Each stage is skewed toward the rising edge of the reference, the only edge that is timed.
XMsharp1_n sharp_1 delay2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; restores the slow MIM-loaded edge
XMsharp1_p sharp_1 delay2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the slow MIM-loaded edge
XMsharp2_n sharp_2 sharp_1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall for the timed edge
XMsharp2_p sharp_2 sharp_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed rise
XMsharp3_n sharp_3 sharp_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed fall
XMsharp3_p sharp_3 sharp_2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; timed rise into the pulse gates

* edge step
XMedge_b_n edge_b sharp_3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; timed fall, 4 um fingers to stay clear of the refused 5.5 to 7 um bin
XMedge_b_p edge_b sharp_3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; untimed rise, holds edge_b against the sharp_3 kick
XMedge_n edge edge_b vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; untimed fall, holds edge low against the edge_b kick
XMedge_p edge edge_b vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; timed rise, also clamps the kick from drive_b at the end of the pulse

* late step
* late falls a set delay after edge rises. The delay is set by the slow rise of width, and two
* inverters square that ramp into a clean step. en_b holds late low while the enable is off,
* and en only changes while edge is high, so a pulse is whole or absent.
* width_load is a MOS gate rather than a MIM cap, since the high MIM corner comes with ss_hot
* and would widen the pulse there.
XMwidth_n width sharp_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed fall
XMwidth_p width sharp_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.42 L=0.15 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 ; sets the pulse width
XMsquare1_n width_b width vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed fall
XMsquare1_p width_b width vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed rise
XMwidth_load vss width_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; damps the kick from the width ramp
XMsquare2_n width_sharp width_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed fall
XMsquare2_p width_sharp width_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; timed rise into late_n_width
XMlate_n_width late width_sharp vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; timed fall
XMlate_n_enable late en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds late low when disabled
XMlate_hold late_1 en_b late vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ties late_1 to late while disabled, so it never floats
XMlate_p_enable late_1 en_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed rise, holds late_1 against the width_sharp kick
XMlate_p_width late width_sharp late_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed rise

* pulse end
* stop drives out_n directly, so the pulse ends on a fast NMOS edge instead of the slow
* rise of drive_b.
XMstop_n stop late vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed fall
XMstop_p stop late vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; timed rise into out_n

* pulse gate
XMgate_n_edge drive_b edge gate_1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; starts the pulse
XMgate_n_late gate_1 late vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; settled before the edge
XMgate_p_edge drive_b edge vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed
XMgate_p_late drive_b late vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; releases out_p as out_n turns on

* pulse line wire estimates
* edge and late run along the gate stage, drive_b along the output PMOS, each about 30 um.
Cwire_edge edge vss 3f
Cwire_late late vss 3f
Cwire_drive_b drive_b vss 3f

* output stage
* A single PMOS charges the switch gates, since a series stack big enough for them would load itself.
* drive_b releases it at about the time out_n turns on, which keeps the crowbar current short.
* The rise of edge couples into inj_pulse through XCneutral and cancels most of the downward
* kick from the fall of drive_b, which would otherwise pull the switch gates below vss.
XMout_p inj_pulse drive_b vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; switch gates to 0.95 vdd within a 45 ps pulse at the ff_cold crossing (1.71 V, 125 C)
XMout_n inj_pulse stop vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; ends the pulse within about 25 ps
XCneutral edge inj_pulse sky130_fd_pr__cap_mim_m3_1 W=2 L=2.5 ; about the overlap capacitance of out_p and out_h
XMout_h inj_pulse drive_b vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; holds the gates low between pulses and against the drive_b kick

* driver supply
* The gate charge comes from a local decap fed through a resistor, so the core's vdd sees a
* nanosecond-long trickle instead of the 20 ps current spike.
XRdrive1 vdd vdd_drive vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; 850 ohm each, six give a 1.5 ns feed
XRdrive2 vdd vdd_drive vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; 850 ohm each, six give a 1.5 ns feed
XRdrive3 vdd vdd_drive vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; 850 ohm each, six give a 1.5 ns feed
XRdrive4 vdd vdd_drive vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; 850 ohm each, six give a 1.5 ns feed
XRdrive5 vdd vdd_drive vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; 850 ohm each, six give a 1.5 ns feed
XRdrive6 vdd vdd_drive vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; 850 ohm each, six give a 1.5 ns feed
XMdecap1 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap2 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap3 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap4 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap5 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap6 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap7 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap8 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap9 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV
XMdecap10 vss vdd_drive vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 1.1 pF, ten keep the per-pulse droop near 40 mV

* segment B's pulse path
* A copy of the path above with its own driver supply, every stage from sharp_1 on twice as wide for
* segment B's gates, so its pulse has the same width and delay. Sharing segment A's edge and late nodes
* instead loaded them so much that the pulse was lost at ss_hot. The retimed boost holds late_boost
* low, just as en_b does for segment A.
XMdelay0_n_boost delay0_boost ref_buf vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as segment A's
XMdelay0_p_boost delay0_boost ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as segment A's
XCdelay0_boost delay0_boost vss sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5 ; as segment A's
XMdelay1_n_boost delay1_boost delay0_boost vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as segment A's
XMdelay1_p_boost delay1_boost delay0_boost vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as segment A's
XCdelay1_boost delay1_boost vss sky130_fd_pr__cap_mim_m3_1 W=4 L=3.4 ; as segment A's
XMdelay2_n_boost delay2_boost delay1_boost vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as segment A's
XMdelay2_p_boost delay2_boost delay1_boost vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as segment A's
XCdelay2_boost delay2_boost vss sky130_fd_pr__cap_mim_m3_1 W=4 L=3.4 ; as segment A's
XMsharp1_n_boost sharp_1_boost delay2_boost vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice segment A's
XMsharp1_p_boost sharp_1_boost delay2_boost vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice segment A's
XMsharp2_n_boost sharp_2_boost sharp_1_boost vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice segment A's
XMsharp2_p_boost sharp_2_boost sharp_1_boost vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice segment A's
XMsharp3_n_boost sharp_3_boost sharp_2_boost vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice segment A's
XMsharp3_p_boost sharp_3_boost sharp_2_boost vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; twice segment A's
XMedge_b_n_boost edge_b_boost sharp_3_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; twice segment A's
XMedge_b_p_boost edge_b_boost sharp_3_boost vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; twice segment A's
XMedge_n_boost edge_boost edge_b_boost vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; twice segment A's
XMedge_p_boost edge_boost edge_b_boost vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 ; twice segment A's
XMwidth_n_boost width_boost sharp_2_boost vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice segment A's
XMwidth_p_boost width_boost sharp_2_boost vdd vdd sky130_fd_pr__pfet_01v8 W=2.84 L=0.15 nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26 ; twice segment A's
XMsquare1_n_boost width_b_boost width_boost vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice segment A's
XMsquare1_p_boost width_b_boost width_boost vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice segment A's
XMwidth_load_boost vss width_b_boost vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice segment A's
XMsquare2_n_boost width_sharp_boost width_b_boost vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice segment A's
XMsquare2_p_boost width_sharp_boost width_b_boost vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; twice segment A's
XMlate_n_width_boost late_boost width_sharp_boost vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; twice segment A's
XMlate_n_enable_boost late_boost en_boost_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice segment A's
XMlate_hold_boost late_1_boost en_boost_b late_boost vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice segment A's
XMlate_p_enable_boost late_1_boost en_boost_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice segment A's
XMlate_p_width_boost late_boost width_sharp_boost late_1_boost vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice segment A's
XMstop_n_boost stop_boost late_boost vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice segment A's
XMstop_p_boost stop_boost late_boost vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; twice segment A's
XMgate_n_edge_boost drive_b_boost edge_boost gate_1_boost vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; twice segment A's
XMgate_n_late_boost gate_1_boost late_boost vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; twice segment A's
XMgate_p_edge_boost drive_b_boost edge_boost vdd_drive_boost vdd_drive_boost sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice segment A's
XMgate_p_late_boost drive_b_boost late_boost vdd_drive_boost vdd_drive_boost sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 ; twice segment A's
XMout_p_boost inj_pulse_boost drive_b_boost vdd_drive_boost vdd_drive_boost sky130_fd_pr__pfet_01v8 W=128 L=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 ; twice segment A's
XMout_n_boost inj_pulse_boost stop_boost vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; twice segment A's
XCneutral_boost edge_boost inj_pulse_boost sky130_fd_pr__cap_mim_m3_1 W=2 L=5 ; twice segment A's area
XMout_h_boost inj_pulse_boost drive_b_boost vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; twice segment A's
* segment B's pulse line wire estimates, its gate and output stages twice as long
Cwire_edge_boost edge_boost vss 5f
Cwire_late_boost late_boost vss 5f
Cwire_drive_b_boost drive_b_boost vss 5f
* segment B's driver supply, twice segment A's
XRdrive1_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive2_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive3_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive4_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive5_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive6_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive7_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive8_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive9_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive10_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive11_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XRdrive12_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69 ; twice segment A's count
XMdecap1_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap2_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap3_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap4_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap5_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap6_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap7_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap8_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap9_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap10_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap11_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap12_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap13_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap14_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap15_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap16_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap17_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap18_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap19_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count
XMdecap20_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice segment A's count

.ends tvn_refbuf
