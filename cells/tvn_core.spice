* tvn_core: complementary cross-coupled pair under a PMOS current source
* Junctions: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2
* stripes (integer division), each stripe 0.29 um deep, so ad = 0.29*Wf*stripes, pd = 2*(Wf+0.29)*stripes.

.subckt tvn_core tank_p tank_n vdd vss vbp

* tail
* The tail is 100 of the bias's 20 um core-diode fingers against 3 at the same L, but it is not a
* 100:3 mirror in use. Its drain sits at 0.54 to 0.67 V and the diode's at 0.18 to 0.61 V, so it
* runs at 31 to 52 times the diode's current over the corners and crossings (1.66 to 3.29 mA, and
* 2.58 mA at tt), read at coarse 30 with the pulses running. The gate filter is R with the tail's own
* gate capacitance, about 5 pF to vdd, so supply droop moves the gate with the source and does not
* reach VSG. It settles in about 3 ns.
XRtail_filter vbp tail_gate vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; about 0.7 kohm
XMtail src tail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2000 L=0.35 nf=100 ad=290 as=295.8 pd=2029 ps=2070 ; VDS - VDSAT from 0.36 V (ff_cold at 1.71 V, 125 C) to 0.57 V

* PMOS pair
* Low threshold, and in its own well on src, so the body effect stays out of the stack.
XMp_p tank_p tank_n src src sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 ; VSG about 0.6 V
XMp_n tank_n tank_p src src sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 ; VSG about 0.6 V

* NMOS pair
* Its VGS is the tank common mode, which must stay at or below 0.65 V for the injection switch.
XMn_p tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.3 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 ; L doubled for flicker
XMn_n tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.3 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 ; L doubled for flicker

* band centring
* Four plates with alternate bottom plates for symmetry, about 37 fF in all. The value leaves the
* band's ends about 170 MHz inside their limits at both ff_cold (low end) and ss_hot (high end), with
* the fine bank's fixed plates at tap 2 in place.
XCfix1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 9 fF, a quarter of the centring
XCfix2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; bottom plate on tank_n, for symmetry
XCfix3 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 9 fF
XCfix4 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; bottom plate on tank_n
.ends tvn_core
