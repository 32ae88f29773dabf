* Tracking logic in d_cosim for the loop decks, with kit buffers on the outputs that reach the reference path.
* The code bits come out on l_coarse4..l_coarse0 and l_fine5..l_fine0; the transistor deck buffers them.
* The including deck defines .param coarse, fine, trim (warm start codes) and rst_release, the model
* "logic" (d_cosim with the built library), and the nets phase2..phase0, early, ref_buf and clk_log.

* reset and warm start codes
Vrst rst_n vss PWL(0 0 {rst_release} 0 {rst_release+100p} {vdd})
Vwarm_start warm_start vss {vdd}
Vwarm_trim7 warm_trim7 vss {vdd*(floor(trim/128)-2*floor(trim/256))}
Vwarm_trim6 warm_trim6 vss {vdd*(floor(trim/64)-2*floor(trim/128))}
Vwarm_trim5 warm_trim5 vss {vdd*(floor(trim/32)-2*floor(trim/64))}
Vwarm_trim4 warm_trim4 vss {vdd*(floor(trim/16)-2*floor(trim/32))}
Vwarm_trim3 warm_trim3 vss {vdd*(floor(trim/8)-2*floor(trim/16))}
Vwarm_trim2 warm_trim2 vss {vdd*(floor(trim/4)-2*floor(trim/8))}
Vwarm_trim1 warm_trim1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
Vwarm_trim0 warm_trim0 vss {vdd*(trim-2*floor(trim/2))}
Vwarm_fine5 warm_fine5 vss {vdd*(floor(fine/32)-2*floor(fine/64))}
Vwarm_fine4 warm_fine4 vss {vdd*(floor(fine/16)-2*floor(fine/32))}
Vwarm_fine3 warm_fine3 vss {vdd*(floor(fine/8)-2*floor(fine/16))}
Vwarm_fine2 warm_fine2 vss {vdd*(floor(fine/4)-2*floor(fine/8))}
Vwarm_fine1 warm_fine1 vss {vdd*(floor(fine/2)-2*floor(fine/4))}
Vwarm_fine0 warm_fine0 vss {vdd*(fine-2*floor(fine/2))}
Vwarm_coarse4 warm_coarse4 vss {vdd*(floor(coarse/16)-2*floor(coarse/32))}
Vwarm_coarse3 warm_coarse3 vss {vdd*(floor(coarse/8)-2*floor(coarse/16))}
Vwarm_coarse2 warm_coarse2 vss {vdd*(floor(coarse/4)-2*floor(coarse/8))}
Vwarm_coarse1 warm_coarse1 vss {vdd*(floor(coarse/2)-2*floor(coarse/4))}
Vwarm_coarse0 warm_coarse0 vss {vdd*(coarse-2*floor(coarse/2))}

* bridges and the logic
* The input vector is din[26:0], listed from bit 26 down to bit 0, as the wrapper numbers it.
Aadc [warm_trim7 warm_trim6 warm_trim5 warm_trim4 warm_trim3 warm_trim2 warm_trim1 warm_trim0
+ warm_fine5 warm_fine4 warm_fine3 warm_fine2 warm_fine1 warm_fine0
+ warm_coarse4 warm_coarse3 warm_coarse2 warm_coarse1 warm_coarse0
+ warm_start phase2 phase1 phase0 early rst_n ref_buf clk_log]
+ [d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Alogic [d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [inj_boost state2 state1 state0 sync_req inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 coarse4 coarse3 coarse2 coarse1 coarse0] logic
Adac [inj_boost sync_req inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 coarse4 coarse3 coarse2 coarse1 coarse0]
+ [l_inj_boost l_sync_req l_inj_en l_trim7 l_trim6 l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0
+ l_fine5 l_fine4 l_fine3 l_fine2 l_fine1 l_fine0 l_coarse4 l_coarse3 l_coarse2 l_coarse1 l_coarse0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* output buffers
Xbuf_sync_req l_sync_req vss vss vdd vdd a_sync_req sky130_fd_sc_hd__buf_2
Xbuf_inj_en l_inj_en vss vss vdd vdd a_inj_en sky130_fd_sc_hd__buf_2
Xbuf_inj_boost l_inj_boost vss vss vdd vdd a_inj_boost sky130_fd_sc_hd__buf_2
Xbuf_trim7 l_trim7 vss vss vdd vdd a_trim7 sky130_fd_sc_hd__buf_2
Xbuf_trim6 l_trim6 vss vss vdd vdd a_trim6 sky130_fd_sc_hd__buf_2
Xbuf_trim5 l_trim5 vss vss vdd vdd a_trim5 sky130_fd_sc_hd__buf_2
Xbuf_trim4 l_trim4 vss vss vdd vdd a_trim4 sky130_fd_sc_hd__buf_2
Xbuf_trim3 l_trim3 vss vss vdd vdd a_trim3 sky130_fd_sc_hd__buf_2
Xbuf_trim2 l_trim2 vss vss vdd vdd a_trim2 sky130_fd_sc_hd__buf_2
Xbuf_trim1 l_trim1 vss vss vdd vdd a_trim1 sky130_fd_sc_hd__buf_2
Xbuf_trim0 l_trim0 vss vss vdd vdd a_trim0 sky130_fd_sc_hd__buf_2
