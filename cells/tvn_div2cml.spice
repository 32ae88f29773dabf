* CML divide-by-2 on the tank, with a CMOS copy for the TSPC chain and retimer
* Junction areas and perimeters: 0.29 um diffusion beyond the gate, inner diffusions shared between fingers.
* The pairs use W=5 and W=8 because nfets of about 5.5 to 7 um at L=0.15 with two or more fingers
* fall in kit bins that stop a run at ff_cold.

.subckt tvn_div2cml_latch d db q qb ck ckb vdd vss vbn_cml

* The pairs are low-threshold, because the loads hang 0.16 V below vdd at ss_hot and the standard
* devices then left the tail in triode.
XMtail tail vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=28 L=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; tail: 14 x 25 uA
XMck track ck tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; clock pair: low overdrive, so the tail keeps its margin
XMckb hold ckb tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; clock pair
XMd qb d track vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; tracking pair: switches fully on a 0.3 V input
XMdb q db track vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; tracking pair
XMl qb q hold vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; regenerative pair: loop gain above 2 at ss_hot
XMlb q qb hold vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; regenerative pair
XRq top q vss sky130_fd_pr__res_high_po_0p69 L=1.6 ; load: 1.3 kOhm, 0.45 V swing
XRqb top qb vss sky130_fd_pr__res_high_po_0p69 L=1.6 ; load

* load supply
* The detector's reset lifts these outputs by up to 0.17 V at ff_cold, so the loads hang from a node
* 0.15 to 0.18 V below vdd to keep every device within 1.95 V. The capacitor holds the node still
* under the kick.
XRtop vdd top vss sky130_fd_pr__res_high_po_2p85 l=2.86 ; 470 Ohm at tt
XCtop top vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; about 200 fF, ten times the output's own
.ends tvn_div2cml_latch

* div2_p and div2_n swing down from the latches' load supply by 0.40 V differential peak at ss_hot,
* 0.45 V at tt and 0.48 V at ff_cold, so their common mode is 1.33 V, 1.40 V and 1.49 V.
* div2 is high while div2_p is above div2_n.
.subckt tvn_div2cml tank_p tank_n div2_p div2_n div2 vdd vss vbn_cml
* clock coupling
XCck_p tank_p ck_p sky130_fd_pr__cap_mim_m3_1 W=9 L=9 ; 160 fF against about 30 fF of clock gates
XCck_n tank_n ck_n sky130_fd_pr__cap_mim_m3_1 W=9 L=9 ; bottom plate on the tank side
XRck_p ck_bias ck_p vss sky130_fd_pr__res_high_po_0p35 l=6.24 ; 7 kOhm: corner near 120 MHz, settles in about 1.5 ns
XRck_n ck_bias ck_n vss sky130_fd_pr__res_high_po_0p35 l=6.24

* clock bias
* A stiff divider, about 8 kOhm at 0.64 vdd for 50 uA, because ck_bias carries the coupling network's
* whole capacitance and must settle in a few nanoseconds after start-up. The two clock phases'
* feedthrough cancels on it, so it needs no capacitor of its own.
XRbias_top vdd ck_bias vss sky130_fd_pr__res_high_po_0p35 l=12.21 ; 0.36 of vdd across it
XRbias_bottom ck_bias vss vss sky130_fd_pr__res_high_po_0p35 l=22.47

* wire estimates
* The outputs run back to the master and on to the converter, and the master's outputs cross to the slave.
Cwire_div2_p div2_p vss 3f
Cwire_div2_n div2_n vss 3f
Cwire_mq mq vss 2f
Cwire_mqb mqb vss 2f
Cwire_ck_p ck_p vss 2f
Cwire_ck_n ck_n vss 2f

* latches
Xmaster div2_n div2_p mq mqb ck_p ck_n vdd vss vbn_cml tvn_div2cml_latch
Xslave mq mqb div2_p div2_n ck_n ck_p vdd vss vbn_cml tvn_div2cml_latch

* converter
XMcvtail cvtail vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; tail: 4 x 25 uA
XMcvp cvmirror div2_p cvtail vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair: small load on the detector's nets
XMcvn cvout div2_n cvtail vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair
XMcvdiode cvmirror cvmirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load: low VSG lifts cvout, so the input pair keeps out of triode
XMcvload cvout cvmirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load
* The first inverter is AC-coupled and biased at its own threshold, because cvout rests at
* vdd minus a PMOS VGS and the duty cycle collapsed at ss, 1.71 V, -40 C when taken directly.
XCcv cvout cvin sky130_fd_pr__cap_mim_m3_1 W=4 L=4 ; 32 fF against about 10 fF of gate
XRcv div2b cvin vss sky130_fd_pr__res_high_po_0p35 l=17 ; self-bias, 18 kohm: settles in about 1 ns at ss_hot, so div2's edge stops creeping soon after start-up
XMinv1n div2b cvin vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restoring inverter: as wide as the driver, which it must swing fully at 3.5 GHz at ss_hot
XMinv1p div2b cvin vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; restoring inverter
XMinv2n div2 div2b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; driver: first TSPC stage and retimer clocks
XMinv2p div2 div2b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; driver
.ends tvn_div2cml
