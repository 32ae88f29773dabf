* Sample-edge trim: four inverters from ref_buf to samp_clk, with switched MIM loads on three nodes

* Junctions: nf fingers of W/nf share nf+1 diffusion strips 0.29 um long, so
* ad = as = 0.145*W*(nf+1)/nf and pd = ps = (nf+1)*(W/nf + 0.29).

.subckt tvn_samptrim vdd vss ref_buf trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 samp_clk

* Every switched MIM has a tie from its switch node back to the delay node, on while its bit is 0,
* so an idle MIM's plates move together and its switch junction never forward-biases. Each switch
* and tie goes to the rail that its node rests at while ref_buf is low, so a code that changes while
* ref_buf is low moves no charge and puts no glitch on samp_clk. A code that changes while ref_buf
* is high can make a false samp_clk edge.

* input stage: its pull-down sets the fine step, 1.5 ps a unit at tt
X1n fine ref_buf vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
X1p fine ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=4.8 L=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
* wire estimate: the fine bank spreads over about 60 um
Cwire_fine fine vss 3f

* bit inverters
* minimum size, since the switch gates have half a reference period to settle
XI0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI5n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI6n trim6_b trim6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI6p trim6_b trim6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI7n trim7_b trim7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI7p trim7_b trim7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fine bank, trim5..trim0
* Every bit is made of identical 1x1 um units, because the kit's MIM edge allowance would make
* single small caps relatively larger and upset the binary ratio at the major carries.
* Switches and ties scale with the bit in one finger each, so that their junctions scale too,
* because a fixed junction per bit shows up as a large step at the carries.
* bit 0: 1 unit, switch 1 um (about 8 ps RC), tie 0.42 um
XU0_0 fine u0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS0 u0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK0 u0 trim0 fine vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: 2 units, switch 2 um (about 8 ps RC), tie 0.84 um
XU1_0 fine u1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU1_1 fine u1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS1 u1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1 u1 trim1 fine vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 2: 4 units, switch 4 um (about 8 ps RC), tie 1.68 um
XU2_0 fine u2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU2_1 fine u2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU2_2 fine u2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU2_3 fine u2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS2 u2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK2 u2 trim2 fine vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bit 3: 8 units, switch 8 um (about 8 ps RC), tie 3.36 um
XU3_0 fine u3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU3_1 fine u3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU3_2 fine u3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU3_3 fine u3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU3_4 fine u3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU3_5 fine u3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU3_6 fine u3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU3_7 fine u3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3 u3 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK3 u3 trim3 fine vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* bit 4: 16 units, switch 16 um (about 8 ps RC), tie 6.72 um
XU4_0 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_1 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_2 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_3 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_4 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_5 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_6 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_7 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_8 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_9 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_10 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_11 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_12 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_13 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_14 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU4_15 fine u4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS4 u4 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XK4 u4 trim4 fine vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
* bit 5: 32 units, switch 32 um (about 8 ps RC), tie 13.44 um
XU5_0 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_1 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_2 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_3 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_4 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_5 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_6 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_7 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_8 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_9 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_10 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_11 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_12 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_13 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_14 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_15 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_16 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_17 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_18 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_19 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_20 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_21 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_22 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_23 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_24 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_25 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_26 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_27 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_28 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_29 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_30 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XU5_31 fine u5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS5 u5 trim5_b vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XK5 u5 trim5 fine vdd sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46

* coarse bit 6, on the rising edge of n2
* stage: weak, so that a small MIM makes the step
X2n n2 fine vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2p n2 fine vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one coarse step: 3.7x3.7 um, sized for 68 ps at ff_cold
XM6 n2 b6 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
* switch: about 10 ps RC with the MIM, tie minimum size
XS6 b6 trim6 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XK6 b6 trim6_b n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coarse bit 7, on the falling edge of n3
* stage: same as bit 6
X3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two coarse steps: 6.5x6.5 um
XM7 n3 b7 sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5
* switch: PMOS, since n3 rests high, with the RC of bit 6, tie minimum size
XS7 b7 trim7_b vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XK7 b7 trim7 n3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage: drives the StrongARM clock gates and wire, about 15 fF
X4n samp_clk n3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4p samp_clk n3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimate: route to the detector
Cwire_samp samp_clk vss 3f
.ends tvn_samptrim
