* tvn_inj: injection switch across the tank
* Junctions: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2
* stripes (integer division), each stripe 0.29 um deep, so ad = 0.29*Wf*stripes, pd = 2*(Wf+0.29)*stripes.

.subckt tvn_inj tank_p tank_n inj_pulse vss

* The two halves are mirror images, so each tank side sees the same drain and source capacitance.
* each half: 24 um, beyond which the lock range grew little in design runs while the gate load and
* the off-state tank load kept growing
XM1 tank_p inj_pulse tank_n vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XM2 tank_n inj_pulse tank_p vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

.ends tvn_inj
