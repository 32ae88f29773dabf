* Reference retimer, divider phase capture and TSPC sync reset
* Junction areas and perimeters: 0.29 um diffusion beyond the gate, inner diffusions shared between fingers.

* positive-edge TSPC flip-flop (q = d), clocked by div2 alone, so its dynamic nodes refresh every cycle
.subckt tvn_retime_tspc d clk q vdd vss
XMp1 stack1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; input latch, sized like the chain's first stage
XMp2 x d stack1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; input latch, same as the clocked device
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; input latch, minimum load on d
XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; precharge of y and the next stage's gates
XMn2 y x stack2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; evaluate, two in series against one precharge
XMn3 stack2 clk vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; evaluate
XMp4 z y vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; output latch pull-up, drives the buffer
XMn5 z y stack3 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output latch pull-down
XMn4 stack3 clk vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output latch, clocked foot
XMqn q z vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer, drives the capture delay and a flip-flop clock
XMqp q z vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; buffer, twice the NMOS for equal edges
XCstack2 stack2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about 18 fF, damps the falling clock's kick
.ends tvn_retime_tspc

* TSPC divide-by-2 of the reset counter, q low while rst is high, then set by the first rising clk
* As in the chain's stage, the reset device sits at the rail so stack2 floats only in a reset.
.subckt tvn_retime_stage clk rst q vdd vss
XMp1 stack1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input latch, about half the chain's stage, enough for div2 at the top code
XMp2 x z stack1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input latch
XMn1 x z vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input latch, minimum
XMpr stack2 rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; reset cuts the precharge path
XMp3 y clk stack2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; precharge
XMn2 y x stack3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; evaluate
XMn3 stack3 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; evaluate
XMnr y rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset holds y low
XMp4 z y vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output latch pull-up
XMn5 z y stack4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output latch pull-down
XMn4 stack4 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output latch, clocked foot
XMqn q z vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; buffer, one stage clock and a decoder gate
XMqp q z vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; buffer
XCstack2 stack2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about 18 fF, damps the kick of a rising rst
XCstack3 stack3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about 18 fF, damps the falling clock's kick
.ends tvn_retime_stage

* TSPC flip-flop with reset and inverted output (qb = not d), qb high while rst is high
.subckt tvn_retime_decide d clk rst qb vdd vss
XMp1 stack1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input latch, clocked at 1 GHz
XMp2 x d stack1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input latch
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input latch, minimum
XMpr stack2 rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; reset cuts the precharge path
XMp3 y clk stack2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; precharge
XMn2 y x stack3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; evaluate
XMn3 stack3 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; evaluate
XMnr y rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset holds y low
XMp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output latch pull-up, held on by the reset
XMn5 qb y stack4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output latch pull-down
XMn4 stack4 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output latch, clocked foot
XCstack2 stack2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about 18 fF, damps the kick of a rising rst
XCstack3 stack3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about 18 fF, damps the falling clock's kick
XCqb qb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 8 fF, damps the clock's kick on the floating output
.ends tvn_retime_decide

* static latch with inverted output, transparent while clk is low (clock_b is clk inverted)
* The keeper is a weak inverter with no clocked device, so no stacked node floats in the latch.
.subckt tvn_retime_latch d qb clk clock_b vdd vss
XMpass_n hold clock_b d vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; pass gate, minimum load on the divider output
XMpass_p hold clk d vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate
XMstore_n qb hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; storage inverter, drives a flip-flop input
XMstore_p qb hold vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; storage inverter
XMkeep_n hold qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, long so the pass gate overrides it
XMkeep_p hold qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
.ends tvn_retime_latch

* Static positive-edge flip-flop with inverted output (qb = not d). With clear_b low it clears at once,
* so qb reads high, whatever the clock does. The clear devices agree with the pass gates, because
* the only cleared flip-flop takes its data from clear_b.
.subckt tvn_retime_flop d qb clk clear_b vdd vss
XMclock_n clock_b clk vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; local clock, two pass gates
XMclock_p clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; local clock
XMclear_n clear clear_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clear for the leader, minimum
XMclear_p clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; clear for the leader
XCclock_b clock_b vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 8 fF, slows clock_b to cut its overshoot

* leader latch, transparent while clk is low
XMleader_pass_n leader clock_b d vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; pass gate
XMleader_pass_p leader clk d vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate
XMleader_store_n leader_b leader vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; storage inverter
XMleader_store_p leader_b leader vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; storage inverter
XMleader_keep_n leader leader_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, long so the pass gate overrides it
XMleader_keep_p leader leader_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMleader_clear leader clear vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; clear, overrides the keeper
XCleader leader vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 8 fF, damps the pass gate's clock kick

* follower latch, transparent while clk is high
XMfollower_pass_n follower clk leader_b vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; pass gate
XMfollower_pass_p follower clock_b leader_b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate
XMfollower_store_n follower_b follower vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; storage inverter
XMfollower_store_p follower_b follower vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; storage inverter
XMfollower_keep_n follower follower_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, long so the pass gate overrides it
XMfollower_keep_p follower follower_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XMfollower_clear follower clear_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; clear, overrides the keeper
XCfollower follower vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 8 fF, damps the pass gate's clock kick

* output
XMout_n qb follower_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; output, one gate and a short wire
XMout_p qb follower_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; output
.ends tvn_retime_flop

.subckt tvn_retime vdd vss ref_buf div2 div4 div8 div16 sync_req rst phase2 phase1 phase0
* reference retimed on div2
Xsample ref_buf div2 ref_retimed vdd vss tvn_retime_tspc

* Each divider output is held by a latch on the clock of its own stage, so it cannot change
* between the div2 edge that makes ref_retimed and the capture, whatever the ripple delay.
* div4 is held from each rising edge of div2 until div2 falls. div8 and div16 change only
* after their clock rises, and are held while that clock is low.
XMdiv2_b_n div2_b div2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch clock, two pass gates and a keeper
XMdiv2_b_p div2_b div2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; latch clock
XMdiv4_b_n div4_b div4 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; latch clock, at half the rate of div2_b
XMdiv4_b_p div4_b div4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; latch clock
XMdiv8_b_n div8_b div8 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; latch clock
XMdiv8_b_p div8_b div8 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; latch clock
Xhold4 div4 held4_b div2 div2_b vdd vss tvn_retime_latch
Xhold8 div8 held8_b div4_b div4 vdd vss tvn_retime_latch
Xhold16 div16 held16_b div8_b div8 vdd vss tvn_retime_latch

* phase capture, stable for the whole reference cycle
* The chain counts down, so phase[2:0] falls by one, modulo 8, for each div2 rising edge between
* the div2 edges behind two captures. held16 keeps its old value through a reset, because div8
* stays low, so the capture made while rst is high is not a count.
* We delay the capture clock by two inverters. At ss_hot and 4.7 GHz the ripple to div16 outlasts
* a div2 cycle, and the delay lets held16 settle before the capture while held4 still holds.
* The phase flip-flops are not cleared. Only the reference domain reads them, and its first
* edge rewrites them a capture delay later.
XMcapture_b_n capture_b ref_retimed vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; capture delay
XMcapture_b_p capture_b ref_retimed vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; capture delay
XMcapture_n capture capture_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; capture delay, three flip-flop clocks
XMcapture_p capture capture_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; capture delay
Xphase2 held16_b phase2 capture vdd vdd vss tvn_retime_flop
Xphase1 held8_b phase1 capture vdd vdd vss tvn_retime_flop
Xphase0 held4_b phase0 capture vdd vdd vss tvn_retime_flop

* sync request
* A retimed reference edge that sees sync_req high sets request, and sync_req low clears it at
* once, so it starts cleared whether or not a reference runs. arm = request and not done or set.
* The inputs that rise last sit nearest the rail, so no stacked node floats at vdd when its
* upper device turns off.
Xrequest sync_req request_b ref_retimed sync_req vdd vss tvn_retime_flop
XMrequest_n request request_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clear of done, minimum
XMrequest_p request request_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; clear of done
XMarm_n1 arm request_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; arm NOR
XMarm_n2 arm done vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; arm NOR
XMarm_n3 arm set vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; arm NOR
XMarm_p1 arm_stack1 set vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; arm NOR, three in series at three times the pull-down
XMarm_p2 arm_stack2 done arm_stack1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; arm NOR
XMarm_p3 arm request_b arm_stack2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; arm NOR
XCarm arm vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 8 fF, slows arm to cut its overshoot
XCarm_stack2 arm_stack2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 8 fF, stack node that floats while done and request_b are high

* sync reset
* rst rises on the div2 edge after the retimed edge that sets request, and falls exactly 16 div2
* cycles later, which is one reference cycle in lock and keeps every clk_log cycle at 8 ns or more.
* The count runs on div2, so rst ends whether or not the reference goes on.
Xreset arm div2 reset_retimed vdd vss tvn_retime_tspc
XMrst_b_n rst_b reset_retimed vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset driver, also the counter's reset
XMrst_b_p rst_b reset_retimed vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset driver
XMrst_n rst rst_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset driver, five TSPC stages and the wire
XMrst_p rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reset driver

* reset counter
* The counter takes div2 from div2_b, so div2 carries the same load as before the counter.
* The stages run only while rst is high. count1 rises on the second div2 edge of the reset and
* toggles on every other one after it. The decoder sees count2 high with count4 and count8 low
* after the seventh count1 rise, and decide takes it on the fall of count1 that follows, which
* leaves the ripple half a count1 cycle to settle.
XMdiv2_count_n div2_count div2_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; counter clock, two small stage clocks
XMdiv2_count_p div2_count div2_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; counter clock
Xcount1 div2_count rst_b count1 vdd vss tvn_retime_stage
Xcount2 count1 rst_b count2 vdd vss tvn_retime_stage
Xcount4 count2 rst_b count4 vdd vss tvn_retime_stage
Xcount8 count4 rst_b count8 vdd vss tvn_retime_stage
XMcount1_b_n count1_b count1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decide clock, minimum
XMcount1_b_p count1_b count1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; decide clock
XMcount2_b_n count2_b count2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decoder input, minimum
XMcount2_b_p count2_b count2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; decoder input
XMend_n1 count_end count2_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decoder NOR, minimum
XMend_n2 count_end count4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decoder NOR
XMend_n3 count_end count8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; decoder NOR
XMend_p1 end_stack1 count2_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; decoder NOR, three in series
XMend_p2 end_stack2 count4 end_stack1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; decoder NOR
XMend_p3 count_end count8 end_stack2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; decoder NOR
Xdecide count_end count1_b rst_b decided_b vdd vss tvn_retime_decide

* The decision is retimed on div2 before it ends arm, so arm falls well before the edge that
* ends rst at every corner. set stops arm at once, and done holds it off until request clears,
* which comes after arm has fallen, so a clear never lets arm rise.
Xfinish decided_b div2_count vss set vdd vss tvn_retime_decide
XMdone_set done_b set vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; done latch set, overrides the keeper
XMdone_clear done_b request vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; done latch clear, overrides the keeper
XMdone_n done done_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; done, two arm gates and the keeper
XMdone_p done done_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; done
XMdone_keep_n done_b done vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, long so set and clear override it
XMdone_keep_p done_b done vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
XCdone_b done_b vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 8 fF, damps the kick of set and request

* wire estimates
Cwire_ref_retimed ref_retimed vss 2f
Cwire_capture capture vss 2f
Cwire_rst_b rst_b vss 2f
.ends tvn_retime
