* tvn_refbuf: reference input buffer, gated injection pulse generator
* Junctions: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2
* stripes (integer division), each stripe 0.29 um deep, so ad = 0.29*Wf*stripes, pd = 2*(Wf+0.29)*stripes.

.subckt tvn_refbuf vdd vss ref_in inj_en inj_pulse ref_buf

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
* slave keeper
XMslvk_n en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslvk_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMslv_hn slv ref_buf en_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslv_hp slv ref_b en_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sample-before-pulse delay
* minimum inverter, a light load on ref_buf
XMdly0_n dly0 ref_buf vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly0_p dly0 ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* delay cell 1: inverter into a 32 fF MIM load
XMdly1_n dly1 dly0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly1_p dly1 dly0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly1 dly1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* delay cell 2: inverter into a 32 fF MIM load
XMdly2_n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdly2_p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly2 dly2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* edge restore and drive
* Each stage is skewed toward the rising edge of the reference, the only edge that is timed.
XMsharp1_n sharp_1 dly2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsharp1_p sharp_1 dly2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsharp2_n sharp_2 sharp_1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsharp2_p sharp_2 sharp_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsharp3_n sharp_3 sharp_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsharp3_p sharp_3 sharp_2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* edge_b driver: strong pull-down into the NOR's 48 um PMOS
XMsharp4_n edge_b sharp_3 vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMsharp4_p edge_b sharp_3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pulse width
* late falls with edge_b, and the NAND then raises stop, which ends the pulse. The width is the
* NAND's rising delay, set by the size of late1 against the NAND's PMOS.
XMlate1_n late sharp_3 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMlate1_p late sharp_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND of late and en: big PMOS for the timed rise, small stack for the untimed fall
XMgate_nl stop late gate_1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgate_ne gate_1 en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgate_pl stop late vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMgate_pe stop en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output NOR into the injection pair's gates (about 60 fF)
* Both inputs are steps, so the narrow pulse exists only on inj_pulse and no stage can swallow it.
* en only changes while stop is high (half a period after the edge), so a pulse is whole or absent.
* PMOS stack: 24 um effective for a 25 ps rise, NMOS on stop ends the pulse, NMOS on edge_b only holds
XMnor_ps nor_1 stop vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMnor_pe inj_pulse edge_b nor_1 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMnor_ne inj_pulse edge_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_ns inj_pulse stop vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends tvn_refbuf
