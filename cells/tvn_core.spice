* tvn_core: complementary cross-coupled pair with a mirrored NMOS tail
* Junctions: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2
* stripes (integer division), each stripe 0.29 um deep, so ad = 0.29*Wf*stripes, pd = 2*(Wf+0.29)*stripes.

.subckt tvn_core tank_p tank_n vdd vss vbn_core

* NMOS pair: L doubled for flicker noise
XMn_p tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMn_n tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* PMOS pair: low-threshold devices, because the standard PMOS needs so much gate drive that the
* common mode falls and pushes the tail into triode
XMp_p tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt W=120 L=0.35 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
XMp_n tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=120 L=0.35 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* tail: 100 x 25 uA, 2.5 mA at tt when at rest
* The tail gate is filtered from vbn_core. The tail's ripple reaches the gate through Cgd, and
* without the resistor it is rectified by the bias diode and shifts the current for nanoseconds.
XRtail_filter vbn_core tail_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XMtail_cap vss tail_gate vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* band centring: 300 fF across the tank, in four plates with alternate bottom plates for symmetry
XCfix1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCfix2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCfix3 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
XCfix4 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97
.ends tvn_core
