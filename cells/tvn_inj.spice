* tvn_inj: injection switch across the tank, in two segments
* Junctions: finger width Wf = W/nf, drains on (nf+1)/2 stripes and sources on (nf+2)/2
* stripes (integer division), each stripe 0.29 um deep, so ad = 0.29*Wf*stripes, pd = 2*(Wf+0.29)*stripes.

.subckt tvn_inj tank_p tank_n inj_pulse inj_pulse_boost vss

* Each segment is two mirrored halves, so each tank side sees the same drain and source and the switch
* adds no differential offset. Low threshold, because the source sits at the tank's common mode with its
* body at vss.

* segment A, on in ACQUIRE and LOCKED
XMa1 tank_p inj_pulse tank_n vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; LOCKED strength: -45.0 to -46.8 dBc at the three corners, 5 dB inside the spur row
XMa2 tank_n inj_pulse tank_p vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; mirror of XMa1

* segment B, on in ACQUIRE only when GEARS0 sets acquire_boost (clear by default)
XMb1 tank_p inj_pulse_boost tank_n vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; with A, three times the LOCKED strength, for a wider lock range while acquiring
XMb2 tank_n inj_pulse_boost tank_p vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; mirror of XMb1

.ends tvn_inj
