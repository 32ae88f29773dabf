* Bang-bang detector: StrongARM comparator on samp_clk, and a latch that holds early

* Junctions: nf fingers of W/nf share nf+1 diffusion strips 0.29 um long, so
* ad = as = 0.145*W*(nf+1)/nf and pd = ps = (nf+1)*(W/nf + 0.29).

.subckt tvn_bbpd div2_p div2_n samp_clk early vdd vss

* StrongARM
XMtail tail samp_clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; with the pair, sets the integration current

* input pair
* 6/0.3 um kept the offset within 12 mV over five mismatch seeds at tt, where 4/0.15 um reached
* 27 mV. Its kickback is about twice as large, common mode at the clock edge and differential only
* after the decision.
XMinput_a drain_a div2_p tail vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; sized for offset, see above
XMinput_b drain_b div2_n tail vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; sized for offset, see above

* latch
XMlatch_na out_a out_b drain_a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a third of the pair, so the pair sets the early integration
XMlatch_nb out_b out_a drain_b vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a third of the pair
XMlatch_pa out_a out_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to the NMOS, the outputs only hold high
XMlatch_pb out_b out_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to the NMOS

* reset while samp_clk is low
* Only the outputs are reset. The pair drains charge through the latch NMOS to a threshold below
* vdd, and both fall to 0 V in every decision, so nothing is remembered. A PMOS reset on the
* drains held them at vdd, where the samp_clk edge kicked them to 2.14 V at ff_cold, and their
* fast rise through the pair's channel kicked div2_p and div2_n to about 2.05 V in the whole deck.
XMreset_a out_a samp_clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: a slow reset kicks the divider's outputs less, and it has half a reference period
XMreset_b out_b samp_clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as above

* output inverters
* They keep the hold latch state from coupling back into the StrongARM outputs. Without them the
* latch gates gave a few mV of hysteresis and early stuck at one value.
XMset_na set_a out_a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small load on out_a
XMset_pa set_a out_a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS, balanced edges
XMset_nb set_b out_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small load on out_b
XMset_pb set_b out_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS, balanced edges

* hold latch
* Two inverters in a loop, set by set_a and cleared by set_b through NMOS that overpower the
* PMOS. A NOR latch here floated the middle node of its PMOS stacks, which the inputs' edges
* pumped to 2.15 V at ff_cold.
XMearly_n early late vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, early drives about 9 fF
XMearly_p early late vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, so the clear NMOS wins
XMlate_n late early vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as early's
XMlate_p late early vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, so the set NMOS wins
XMclear_early early set_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about five times the current of the minimum PMOS
XMset_early late set_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about five times the current of the minimum PMOS
.ends tvn_bbpd
