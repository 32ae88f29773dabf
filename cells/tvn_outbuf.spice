* Limiting output buffer from the tank to clk_out
* Junction areas and perimeters: 0.29 um diffusion beyond the gate, inner diffusions shared between fingers.

.subckt tvn_outbuf tank_p tank_n clk_out vdd vss

* local supply
* Every stage overshoots its rail by about 90 mV through its gate-drain capacitance, which took
* clk_out to 1.98 V at ff_cold. The buffer therefore runs about 0.1 V below vdd, wells included.
XRsupply vdd supply vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 Ohm
XCsupply supply vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; about 1 pF: 20 to 50 mV of ripple
* input coupling and self-bias
XCcp tank_p in_p sky130_fd_pr__cap_mim_m3_1 W=6 L=6 ; coupling: passes 0.85 of the tank swing
XRfp first_p in_p vss sky130_fd_pr__res_high_po_0p35 L=73 ; self-bias at the inverter's trip point, high-pass corner near 25 MHz
XCcn tank_n in_n sky130_fd_pr__cap_mim_m3_1 W=6 L=6 ; coupling: passes 0.85 of the tank swing
XRfn first_n in_n vss sky130_fd_pr__res_high_po_0p35 L=73 ; self-bias at the inverter's trip point, high-pass corner near 25 MHz

* first stage
XM1np first_p in_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input inverter: wide, so its delay depends little on the tank amplitude
XM1pp first_p in_p supply supply sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input inverter
XM1nn first_n in_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input inverter: wide, so its delay depends little on the tank amplitude
XM1pn first_n in_n supply supply sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input inverter

* second stage
XM2np second_p first_p vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; second stage
XM2pp second_p first_p supply supply sky130_fd_pr__pfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; second stage
XM2nn second_n first_n vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; second stage
XM2pn second_n first_n supply supply sky130_fd_pr__pfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; second stage
XMx2np second_p second_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMx2pp second_p second_n supply supply sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; keeper
XMx2nn second_n second_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMx2pn second_n second_p supply supply sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; keeper

* output stage and its matching dummy
XM3n clk_out second_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; driver: 30 fF at 4 GHz
XM3p clk_out second_n supply supply sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; driver
XM3dn spare second_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; dummy: equal load on second_p
XM3dp spare second_p supply supply sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; dummy
XCspare spare vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 ; 32 fF like clk_out's load, so the dummy's overshoot and Miller load match
.ends tvn_outbuf
