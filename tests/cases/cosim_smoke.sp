tvn_logic d_cosim smoke test

* Ideal sources drive the logic through adc_bridge and its outputs come back
* through dac_bridge. Paths are relative to the repository root. The model
* below is the Verilator build, and the Icarus build is loaded with
* .model tvn_logic_model d_cosim simulation="ivlng" sim_args=["build/cosim/tvn_logic_cosim.vvp"] delay=800p
* Every bridge and model delay is set here because XSPICE defaults to 1 ns.
* The model delay of 800 ps stands for the clock tree and flop delay of the
* synthesized logic.

.model tvn_logic_model d_cosim simulation="build/cosim/tvn_logic_cosim.so" delay=800p

* Clocks, reset and a detector that alternates every reference cycle
Vclk_log clk_log 0 PULSE(0 1.8 1.234n 50p 50p 7.95n 16n)
Vref ref_clk 0 PULSE(0 1.8 0.5n 50p 50p 3.95n 8n)
Vrst rst_n 0 PWL(0 0 50n 0 50.05n 1.8)
Vearly early 0 PULSE(0 1.8 2.5n 50p 50p 7.95n 16n)
Vhi hi 0 DC 1.8
Vlo lo 0 DC 0

* Warm start from coarse 12, fine 40, trim 0x95
Aadc [hi lo lo hi lo hi lo hi
+     hi lo hi lo lo lo
+     lo hi hi lo lo
+     hi
+     lo lo lo
+     early rst_n ref_clk clk_log]
+    [d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8
+     d7 d6 d5 d4 d3 d2 d1 d0] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

Alogic [d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8
+       d7 d6 d5 d4 d3 d2 d1 d0]
+      [q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5
+       q4 q3 q2 q1 q0] tvn_logic_model

Adac [q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5
+     q4 q3 q2 q1 q0]
+    [inj_boost state2 state1 state0 sync_req inj_en trim7 trim6 trim5 trim4 trim3 trim2
+     trim1 trim0 fine5 fine4 fine3 fine2 fine1 fine0 coarse4 coarse3 coarse2
+     coarse1 coarse0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=20p t_fall=20p

.control
set num_threads=1
tran 0.1n 1.2u
let coarse = (coarse4*16 + coarse3*8 + coarse2*4 + coarse1*2 + coarse0)/1.8
let fine = (fine5*32 + fine4*16 + fine3*8 + fine2*4 + fine1*2 + fine0)/1.8
let trim = (trim7*128 + trim6*64 + trim5*32 + trim4*16 + trim3*8 + trim2*4 + trim1*2 + trim0)/1.8
let state = (state2*4 + state1*2 + state0)/1.8
let injection = inj_en/1.8
let request = sync_req/1.8
let boost = inj_boost/1.8
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt coarse fine trim state injection request boost
.endc

.end
