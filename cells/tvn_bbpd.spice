* Bang-bang detector: StrongARM comparator on samp_clk, and a NOR latch that holds early

* Junctions: nf fingers of W/nf share nf+1 diffusion strips 0.29 um long, so
* ad = as = 0.145*W*(nf+1)/nf and pd = ps = (nf+1)*(W/nf + 0.29).

.subckt tvn_bbpd div2_p div2_n samp_clk early vdd vss

* StrongARM
* tail: with the pair, decides 0.1 mV in under 0.5 ns at ss_hot
X0 tail samp_clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
* input pair: 6/0.3 um kept the offset within 12 mV over five mismatch seeds at tt, where
* 4/0.15 um reached 27 mV. Its kickback is about twice as large, common mode at the clock edge
* and differential only after the decision.
X1 xa div2_p tail vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
X2 xb div2_n tail vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* latch NMOS: a third of the pair, so the pair sets the early integration
X3 outa outb xa vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4 outb outa xb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch PMOS: equal width, the outputs only need to hold high
X5 outa outb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X6 outb outa vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output reset while samp_clk is low: small, it has half a reference period
X7 outa samp_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 outb samp_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair drain reset: no charge is left from the last decision, so no memory
X9 xa samp_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 xb samp_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, minimum size
* They keep the hold latch state from coupling back into the StrongARM outputs. Without them the
* latch gates gave a few mV of hysteresis and early stuck at one value.
X11 seta outa vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X12 seta outa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X13 setb outb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X14 setb outb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold latch
* NOR early = !(setb | late), so seta rising sets early, wide PMOS for the series pull-up
X15 early setb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X16 early late vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X17 pe late vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X18 early setb pe vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR late = !(seta | early)
X19 late seta vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X20 late early vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X21 pl early vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X22 late seta pl vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate: route to the capture flop in the logic
Cwire_early early vss 3f
.ends tvn_bbpd
