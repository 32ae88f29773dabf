* tvn_bias: constant-gm reference, 25 uA per output leg
* Junction geometry: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2
* stripes (integer division), each stripe 0.29 um deep, so ad = 0.29*Wf*stripes, pd = 2*(Wf+0.29)*stripes.

.subckt tvn_bias vdd vss vbn_core vbn_cml vbp

* beta multiplier
* unit side, moderate inversion at 25 uA
XM1 gn gn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four times M1, so gm is set by R1
XM2 gp gn src vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 25 uA at tt
XR1 src vss vss sky130_fd_pr__res_high_po_0p69 l=6.9
* mirror reference, long for matching
XM3 gp gp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* copy into M1
XM4 gn gp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* start-up
* M5 only conducts while gn sits near vss, and then pulls current out of gp into gn. Once the
* reference runs, M6 holds the start-up node low and M5 is off.
* weak pull-up, about 1 uA
XM7 kick vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* overpowers M7 once gn is up
XM6 kick gn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick current
XM5 gp kick gn vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output legs
* 25 uA copy
XM8 vbn_core gp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* core diode
XM9 vbn_core vbn_core vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25 uA copy
XM10 vbn_cml gp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* CML diode
XM11 vbn_cml vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25 uA copy of M1
XM12 vbp gn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode
XM13 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends tvn_bias
