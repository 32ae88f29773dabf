* tvn_refbuf: reference input buffer, gated injection pulse generator
* Junctions: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2
* stripes (integer division), each stripe 0.29 um deep, so ad = 0.29*Wf*stripes, pd = 2*(Wf+0.29)*stripes.

.subckt tvn_refbuf vdd vss ref_in inj_en inj_boost inj_pulse inj_pulse_boost ref_buf

* input buffer
* small first stage to keep the 50 ohm source's load light
XMin_n ref_b ref_in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin_p ref_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the sample trim, the retimer and the logic, about 30 fF
XMbuf_n ref_buf ref_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_p ref_buf ref_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pulse gate
* A flip-flop samples inj_en on the falling edge of ref_buf, so the enable is settled for half a
* reference period before the next pulse and a pulse is either whole or absent.
* master, open while ref_buf is high
XMmst_tn mst ref_buf inj_en vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmst_tp mst ref_b inj_en vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmst_n mst_b mst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmst_p mst_b mst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCmst mst vss sky130_fd_pr__cap_mim_m3_1 W=2 L=4 ; clock feedthrough from the slow ref_b edge kept under the 1.95 V limit
* master keeper: long and narrow, so the input gate overrides it
XMmst_kn mst_k mst_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmst_kp mst_k mst_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmst_hn mst ref_b mst_k vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmst_hp mst ref_buf mst_k vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while ref_buf is low
XMslv_tn slv ref_b mst_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslv_tp slv ref_buf mst_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMslv_n en slv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslv_p en slv vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCslv slv vss sky130_fd_pr__cap_mim_m3_1 W=2 L=3 ; clock feedthrough from the slow ref_b edge kept under the 1.95 V limit
* slave keeper
XMslvk_n en_b en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds en_b against the kick from late's gates
XMslvk_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds en_b against the kick from late's gates
XMslv_hn slv ref_buf en_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslv_hp slv ref_b en_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost gate
* A second flop of the same build retimes inj_boost, so segment B's pulse is also whole or absent.
XMbmst_tn bmst ref_buf inj_boost vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbmst_tp bmst ref_b inj_boost vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbmst_n bmst_b bmst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbmst_p bmst_b bmst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCbmst bmst vss sky130_fd_pr__cap_mim_m3_1 W=2 L=4 ; clock feedthrough from the slow ref_b edge kept under the 1.95 V limit
* master keeper: long and narrow, so the input gate overrides it
XMbmst_kn bmst_k bmst_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbmst_kp bmst_k bmst_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbmst_hn bmst ref_b bmst_k vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbmst_hp bmst ref_buf bmst_k vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while ref_buf is low
XMbslv_tn bslv ref_b bmst_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbslv_tp bslv ref_buf bmst_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbslv_n en_boost bslv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbslv_p en_boost bslv vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCbslv bslv vss sky130_fd_pr__cap_mim_m3_1 W=2 L=3 ; clock feedthrough from the slow ref_b edge kept under the 1.95 V limit
* slave keeper
XMbslvk_n en_boost_b en_boost vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds en_boost_b against the kick from late_boost's gates
XMbslvk_p en_boost_b en_boost vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds en_boost_b against the kick from late_boost's gates
XMbslv_hn bslv ref_buf en_boost_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbslv_hp bslv ref_b en_boost_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sample-before-pulse delay
* minimum inverter, a light load on ref_buf
XMdly0_n dly0 ref_buf vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly0_p dly0 ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly0 dly0 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5 ; damps the ref_buf kick on dly0, and adds delay
* delay cell 1: inverter into a 30 fF MIM load
XMdly1_n dly1 dly0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly1_p dly1 dly0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly1 dly1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=3.4
* delay cell 2: inverter into a 30 fF MIM load
XMdly2_n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly2_p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly2 dly2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=3.4

* edge restore
* Each stage is skewed toward the rising edge of the reference, the only edge that is timed.
XMsharp1_n sharp_1 dly2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; restores the slow MIM-loaded edge
XMsharp1_p sharp_1 dly2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the slow MIM-loaded edge
XMsharp2_n sharp_2 sharp_1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall for the timed edge
XMsharp2_p sharp_2 sharp_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed rise
XMsharp3_n sharp_3 sharp_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed fall
XMsharp3_p sharp_3 sharp_2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; timed rise into the pulse gates

* edge step
XMedge_nb edge_b sharp_3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; timed fall, 4 um fingers to stay clear of the refused 5.5 to 7 um bin
XMedge_pb edge_b sharp_3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; untimed rise, holds edge_b against the sharp_3 kick
XMedge_n edge edge_b vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; untimed fall, holds edge low against the edge_b kick
XMedge_p edge edge_b vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; timed rise, also clamps the kick from drive_b at the end of the pulse

* late step
* late falls a set delay after edge rises. The delay is set by the slow rise of wid, and two
* inverters square that ramp into a clean step. en_b holds late low while the enable is off,
* and en only changes while edge is high, so a pulse is whole or absent.
* wid_load is a MOS gate rather than a MIM cap, since the high MIM corner comes with ss_hot
* and would widen the pulse there.
XMwid_n wid sharp_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed fall
XMwid_p wid sharp_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.42 L=0.15 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 ; sets the pulse width
XMsquare1_n wid_b wid vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed fall
XMsquare1_p wid_b wid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed rise
XMwid_load vss wid_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; damps the kick from the wid ramp
XMsquare2_n wid_sharp wid_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed fall
XMsquare2_p wid_sharp wid_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; timed rise into late_nw
XMlate_nw late wid_sharp vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; timed fall
XMlate_ne late en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds late low when disabled
XMlate_h late_1 en_b late vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ties late_1 to late while disabled, so it never floats
XMlate_pe late_1 en_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed rise, holds late_1 against the wid_sharp kick
XMlate_pw late wid_sharp late_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed rise

* pulse end
* stop drives out_n directly, so the pulse ends on a fast NMOS edge instead of the slow
* rise of drive_b.
XMstop_n stop late vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed fall
XMstop_p stop late vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; timed rise into out_n

* pulse gate
XMgate_ne drive_b edge gate_1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; starts the pulse
XMgate_nl gate_1 late vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; settled before the edge
XMgate_pe drive_b edge vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed
XMgate_pl drive_b late vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; releases out_p as out_n turns on

* output stage
* A single PMOS charges the switch gates, since a series stack big enough for them would load itself.
* drive_b releases it at about the time out_n turns on, which keeps the crowbar current short.
* The rise of edge couples into inj_pulse through XCneutral and cancels most of the downward
* kick from the fall of drive_b, which would otherwise pull the switch gates below vss.
XMout_p inj_pulse drive_b vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; switch gates to 0.95 vdd within a 45 ps pulse at ff_hot_171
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
XMdly0_n_boost dly0_boost ref_buf vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly0_p_boost dly0_boost ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly0_boost dly0_boost vss sky130_fd_pr__cap_mim_m3_1 W=2 L=1.5
XMdly1_n_boost dly1_boost dly0_boost vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly1_p_boost dly1_boost dly0_boost vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly1_boost dly1_boost vss sky130_fd_pr__cap_mim_m3_1 W=4 L=3.4
XMdly2_n_boost dly2_boost dly1_boost vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly2_p_boost dly2_boost dly1_boost vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly2_boost dly2_boost vss sky130_fd_pr__cap_mim_m3_1 W=4 L=3.4
XMsharp1_n_boost sharp_1_boost dly2_boost vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsharp1_p_boost sharp_1_boost dly2_boost vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsharp2_n_boost sharp_2_boost sharp_1_boost vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsharp2_p_boost sharp_2_boost sharp_1_boost vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsharp3_n_boost sharp_3_boost sharp_2_boost vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsharp3_p_boost sharp_3_boost sharp_2_boost vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMedge_nb_boost edge_b_boost sharp_3_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMedge_pb_boost edge_b_boost sharp_3_boost vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMedge_n_boost edge_boost edge_b_boost vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMedge_p_boost edge_boost edge_b_boost vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XMwid_n_boost wid_boost sharp_2_boost vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwid_p_boost wid_boost sharp_2_boost vdd vdd sky130_fd_pr__pfet_01v8 W=2.84 L=0.15 nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMsquare1_n_boost wid_b_boost wid_boost vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMsquare1_p_boost wid_b_boost wid_boost vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwid_load_boost vss wid_b_boost vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsquare2_n_boost wid_sharp_boost wid_b_boost vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsquare2_p_boost wid_sharp_boost wid_b_boost vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMlate_nw_boost late_boost wid_sharp_boost vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMlate_ne_boost late_boost en_boost_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlate_h_boost late_1_boost en_boost_b late_boost vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlate_pe_boost late_1_boost en_boost_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlate_pw_boost late_boost wid_sharp_boost late_1_boost vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstop_n_boost stop_boost late_boost vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstop_p_boost stop_boost late_boost vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMgate_ne_boost drive_b_boost edge_boost gate_1_boost vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMgate_nl_boost gate_1_boost late_boost vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMgate_pe_boost drive_b_boost edge_boost vdd_drive_boost vdd_drive_boost sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgate_pl_boost drive_b_boost late_boost vdd_drive_boost vdd_drive_boost sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XMout_p_boost inj_pulse_boost drive_b_boost vdd_drive_boost vdd_drive_boost sky130_fd_pr__pfet_01v8 W=128 L=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
XMout_n_boost inj_pulse_boost stop_boost vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XCneutral_boost edge_boost inj_pulse_boost sky130_fd_pr__cap_mim_m3_1 W=2 L=5
XMout_h_boost inj_pulse_boost drive_b_boost vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* segment B's driver supply, twice segment A's
XRdrive1_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive2_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive3_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive4_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive5_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive6_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive7_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive8_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive9_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive10_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive11_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XRdrive12_boost vdd vdd_drive_boost vss sky130_fd_pr__res_high_po_0p69 L=0.69
XMdecap1_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap2_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap3_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap4_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap5_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap6_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap7_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap8_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap9_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap10_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap11_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap12_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap13_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap14_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap15_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap16_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap17_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap18_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap19_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMdecap20_boost vss vdd_drive_boost vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends tvn_refbuf
