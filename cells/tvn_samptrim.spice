* Sample-edge trim: four inverters from ref_buf to samp_clk, with switched capacitors on two nodes

* Junctions: nf fingers of W/nf share nf+1 diffusion strips 0.29 um long, so
* ad = as = 0.145*W*(nf+1)/nf and pd = ps = (nf+1)*(W/nf + 0.29).

.subckt tvn_samptrim vdd vss ref_buf trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 samp_clk

* Every switched capacitor has a tie from its switch node back to the delay node, on while its bit
* is 0, so an idle capacitor's plates move together and no junction forward-biases. Each switch
* and tie goes to the rail that its node rests at while ref_buf is low, so a code that changes while
* ref_buf is low moves no charge and puts no glitch on samp_clk. A code that changes while ref_buf
* is high can make a false samp_clk edge.

* input stage
XMfine_n fine ref_buf vss vss sky130_fd_pr__nfet_01v8 W=1.7 L=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; sets the fine step with the bank
XMfine_p fine ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; twice the NMOS, so fine rests firmly at vdd while ref_buf is low
* wire estimate: the fine bank spreads over about 60 um
Cwire_fine fine vss 3f

* bit inverters
XMbit0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the gates have half a reference period to settle
XMbit0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMbit1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the gates have half a reference period to settle
XMbit1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMbit2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the gates have half a reference period to settle
XMbit2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMbit3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the gates have half a reference period to settle
XMbit3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMbit4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the gates have half a reference period to settle
XMbit4_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMbit5_n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the gates have half a reference period to settle
XMbit5_p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMbit6_n trim6_b trim6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the gates have half a reference period to settle
XMbit6_p trim6_b trim6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XMbit7_n trim7_b trim7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the gates have half a reference period to settle
XMbit7_p trim7_b trim7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS

* fine bank, trim5..trim0
* The units are PMOS gate capacitors with their well, source and drain on the switch node. A 1x1 um
* MIM unit was tried first, but its edge allowance moves it by +30/-25% at the cap corners, which
* made the fine span 3.4 times larger at ss_hot than at ff_cold. With gate capacitors it is 1.8 times.
* Capacitors, switches and ties are scaled by width in one finger, so that their junctions scale
* with the bit, because a fixed junction per bit shows up as a large step at the carries. Multi-finger
* switches of 1.2 um fingers stopped the simulation at ff_cold (kit bin with negative vsat).
* bit 0
XMunit0 u0 fine u0 u0 sky130_fd_pr__pfet_01v8 W=0.75 L=0.8 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; 1 unit of 0.75x0.8 um
XMswitch0 u0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 0.6 um a unit, scaled with the bit
XMtie0 u0 trim0 fine vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42 um a unit, scaled with the bit
* bit 1
XMunit1 u1 fine u1 u1 sky130_fd_pr__pfet_01v8 W=1.5 L=0.8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 2 units of 0.75x0.8 um
XMswitch1 u1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 0.6 um a unit, scaled with the bit
XMtie1 u1 trim1 fine vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 0.42 um a unit, scaled with the bit
* bit 2
XMunit2 u2 fine u2 u2 sky130_fd_pr__pfet_01v8 W=3 L=0.8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 4 units of 0.75x0.8 um
XMswitch2 u2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 0.6 um a unit, scaled with the bit
XMtie2 u2 trim2 fine vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 0.42 um a unit, scaled with the bit
* bit 3
XMunit3 u3 fine u3 u3 sky130_fd_pr__pfet_01v8 W=6 L=0.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 8 units of 0.75x0.8 um
XMswitch3 u3 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 W=4.8 L=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; 0.6 um a unit, scaled with the bit
XMtie3 u3 trim3 fine vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 0.42 um a unit, scaled with the bit
* bit 4
XMunit4 u4 fine u4 u4 sky130_fd_pr__pfet_01v8 W=12 L=0.8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 16 units of 0.75x0.8 um
XMswitch4 u4 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 W=9.6 L=0.15 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 ; 0.6 um a unit, scaled with the bit
XMtie4 u4 trim4 fine vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; 0.42 um a unit, scaled with the bit
* bit 5
XMunit5 u5 fine u5 u5 sky130_fd_pr__pfet_01v8 W=24 L=0.8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 32 units of 0.75x0.8 um
XMswitch5 u5 trim5_b vdd vdd sky130_fd_pr__pfet_01v8 W=19.2 L=0.15 nf=1 ad=5.568 as=5.568 pd=38.98 ps=38.98 ; 0.6 um a unit, scaled with the bit
XMtie5 u5 trim5 fine vdd sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46 ; 0.42 um a unit, scaled with the bit

* coarse bank, trim7..trim6, on the rising edge of n2
XMcoarse_n n2 fine vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so a small MIM makes the coarse step
XMcoarse_p n2 fine vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak, twice the NMOS
* Both coarse bits sit on n2, bit 7 as two copies of bit 6, because a second loaded node
* made each bit's step depend on the other.
* bit 6
XCcoarse6 n2 b6 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 ; one coarse step
XMswitch6 b6 trim6 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; about 10 ps RC with its MIM
XMtie6 b6 trim6_b n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, carries no signal current
* bit 7
XCcoarse7_0 n2 b7 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 ; one coarse step
XCcoarse7_1 n2 b7 sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 ; one coarse step
XMswitch7 b7 trim7 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 ; twice bit 6, for two MIMs
XMtie7 b7 trim7_b n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, carries no signal current

* restoring stage
XMrestore_n n3 n2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small load on the slow n2 edge
XMrestore_p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS

* output stage
XMout_n samp_clk n3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; untimed fall
XMout_p samp_clk n3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed rise into the StrongARM clock gates and wire
.ends tvn_samptrim
