* Reference retimer, divider phase capture and TSPC sync reset
* Junction areas and perimeters: 0.29 um diffusion beyond the gate, inner diffusions shared between fingers.

* positive-edge TSPC flip-flop (q = d), clocked by div2 alone, so its dynamic nodes refresh every cycle
.subckt tvn_retime_tspc d clk q vdd vss
XMp1 stack1 d vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; input latch
XMp2 x clk stack1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; input latch
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; input latch
XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; precharge
XMn2 y x stack2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; evaluate
XMn3 stack2 clk vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; evaluate
XMp4 z y vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; output latch
XMn4 z clk stack3 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output latch
XMn5 stack3 y vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output latch
XMqn q z vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer: fans out to five flip-flop clocks
XMqp q z vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; buffer: fans out to five flip-flop clocks
.ends tvn_retime_tspc

* static latch with inverted output, transparent while clk is low (clkb is clk inverted)
.subckt tvn_retime_latch d qb clk clkb vdd vss
XMpassn l clkb d vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; pass gate
XMpassp l clk d vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate
XMlbn qb l vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; storage inverter and output
XMlbp qb l vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; storage inverter and output
XMkn1 k_n qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper: weak, overridden by the pass gate
XMkn2 l clk k_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMkp1 k_p qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMkp2 l clkb k_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
.ends tvn_retime_latch

* static positive-edge flip-flop with inverted output
.subckt tvn_retime_flop d qb clk vdd vss
XMckn clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; local clock
XMckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; local clock
XMmpassn m clkb d vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; master pass gate
XMmpassp m clk d vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; master pass gate
XMmbn mb m vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; master storage
XMmbp mb m vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; master storage
XMmkn1 mk_n mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper: weak, overridden by the pass gate
XMmkn2 m clk mk_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMmkp1 mk_p mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMmkp2 m clkb mk_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMspassn s clk mb vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; slave pass gate
XMspassp s clkb mb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slave pass gate
XMsbn sb s vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; slave storage
XMsbp sb s vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; slave storage
XMskn1 sk_n sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper: weak, overridden by the pass gate
XMskn2 s clkb sk_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMskp1 sk_p sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMskp2 s clk sk_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMqn qb sb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; output
XMqp qb sb vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; output
.ends tvn_retime_flop

.subckt tvn_retime vdd vss ref_buf div2 div4 div8 div16 sync_req rst phase2 phase1 phase0
* reference retimed on div2
Xsample ref_buf div2 ref_ret vdd vss tvn_retime_tspc

* Each divider output is held by a latch on the clock of its own stage, so it cannot change
* between the div2 edge that makes ref_ret and the capture, whatever the ripple delay.
* div4 is held from each rising edge of div2 until div2 falls. div8 and div16 change only
* after their clock rises, and are held while that clock is low.
XMdiv2bn div2b div2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch clock
XMdiv2bp div2b div2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; latch clock
XMdiv4bn div4b div4 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; latch clock
XMdiv4bp div4b div4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; latch clock
XMdiv8bn div8b div8 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; latch clock
XMdiv8bp div8b div8 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; latch clock
Xhold4 div4 held4b div2 div2b vdd vss tvn_retime_latch
Xhold8 div8 held8b div4b div4 vdd vss tvn_retime_latch
Xhold16 div16 held16b div8b div8 vdd vss tvn_retime_latch

* phase capture, stable for the whole reference cycle
* The chain counts down, so phase[2:0] falls by one, modulo 8, for each div2 rising edge between
* the div2 edges behind two captures. held16 keeps its old value through a reset, because div8
* stays low, so the capture made while rst is high is not a count.
* We delay the capture clock by two inverters. At ss_hot and 4.7 GHz the ripple to div16 outlasts
* a div2 cycle, and the delay lets held16 settle before the capture while held4 still holds.
XMcapbn captureb ref_ret vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; capture delay
XMcapbp captureb ref_ret vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; capture delay
XMcapn capture captureb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; capture delay: three flip-flop clocks
XMcapp capture captureb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; capture delay: three flip-flop clocks
Cwireref_ret ref_ret vss 2f ; wire estimate
Cwirecapture capture vss 2f ; wire estimate
Xphase2 held16b phase2 capture vdd vss tvn_retime_flop
Xphase1 held8b phase1 capture vdd vss tvn_retime_flop
Xphase0 held4b phase0 capture vdd vss tvn_retime_flop

* sync reset
* rst is one reference cycle long from the first ref_ret edge that sees sync_req high. It is a pulse
* because the logic runs on the divided clock, which stops while rst is high. Both of its edges
* are retimed on div2, so the chain restarts mid-cycle and counts from the next div2 edge.
Xrequest sync_req requestb ref_ret vdd vss tvn_retime_flop
Xdelayed requestb delayed ref_ret vdd vss tvn_retime_flop
XMnora start requestb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; edge detect: start = request and not delayed
XMnorb start delayed vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; edge detect
XMnorc norstack requestb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; edge detect
XMnord start delayed norstack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; edge detect
Xrestart start div2 reset_ret vdd vss tvn_retime_tspc
XMrstbn rstb reset_ret vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset driver
XMrstbp rstb reset_ret vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset driver
XMrstn rst rstb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset driver: five TSPC stages and the wire
XMrstp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reset driver: five TSPC stages and the wire
.ends tvn_retime
