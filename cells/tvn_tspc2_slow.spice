* TSPC divide-by-2 with asynchronous reset, for clocks up to 600 MHz (div16 to div64)
* The devices, reset and stack capacitors are those of tvn_tspc2, with a half keeper on x added.
* Junction areas and perimeters: 0.29 um diffusion beyond the gate, inner diffusions shared between fingers.
.subckt tvn_tspc2_slow vdd vss clk rst q

* input latch, transparent while clk is low
XMp1 stack1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clocked pull-up, enough for a 5 GHz clock at ss_hot
XMp2 x z stack1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; data pull-up, same as the clocked one
XMn1 x z vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; pull-down, minimum to keep the load on z small

* half keeper on x
* When z falls at the start of an evaluate half, stack1 shares its charge with x (about 0.55 V at ff,
* 1.89 V, 125 C), and the evaluate pair then drains y well within a 2 or 4 ns half. The keeper pulls a
* low x back down and lets go once x passes the sense inverter's threshold. It would slow the x rise of
* a stage clocked above 2 GHz, so div4 and div8 go without it.
XMkeep x x_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, clears the shared charge in about 0.2 ns and loses to the pull-up pair at every corner
XMsense_n x_b x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, adds little load to x
XMsense_p x_b x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; twice the NMOS, keeps the threshold above the shared charge

* precharged stage, evaluates while clk is high
XMpr stack2 rst vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; reset cuts the precharge path, as wide as the precharge
XMp3 y clk stack2 vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; precharge, wider than the evaluate pair because a PMOS is slower
XMn2 y x stack3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; evaluate, discharges y within half a cycle
XMn3 stack3 clk vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clocked foot, as wide as the evaluate device
XMnr y rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset holds y low, minimum width because y is then not precharged

* output latch, driven while clk is high
XMp4 z y vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pull-up, drives the buffer's 5 um of gate
XMn5 z y stack4 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; data pull-down
XMn4 stack4 clk vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clocked foot, same as the data device

* stack node loads
XCstack2 stack2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about 18 fF, holds the kick of a rising rst to about 80 mV at ff_cold
XCstack3 stack3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about 18 fF, holds the falling clock's kick to about 70 mV at ff_cold

* buffer
XMqn q z vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the next stage's clock and a retimer input
XMqp q z vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the next stage's clock, rise matched to the fall

.ends tvn_tspc2_slow
