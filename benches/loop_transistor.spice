Turvane closed loop on transistors with the tracking logic

.param coarse=16 fine=34 trim=96 rst_release=40n
.param ref_delay=60n f_ref=125e6 stop=200n step=5p tank_cm=0.6

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference through 50 ohm with 100 ps edges, high until its first rising edge
Vref ref_src vss PULSE({vdd} 0 {ref_delay-0.5/f_ref} 100p 100p {0.5/f_ref-100p} {1/f_ref})
Rref ref_src ref_in 50

Xtop vdd vss ref_in clk_out clk_log ref_buf early phase2 phase1 phase0
+ a_coarse4 a_coarse3 a_coarse2 a_coarse1 a_coarse0 a_fine5 a_fine4 a_fine3 a_fine2 a_fine1 a_fine0
+ a_trim7 a_trim6 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_inj_en a_inj_boost a_sync_req tvn_ilcm
Cconverter clk_out vss 30f

* logic
.model logic d_cosim simulation="$ROOT/build/cosim/tvn_logic_cosim.so" delay=800p
.include "$ROOT/benches/loop_logic.spice"

* code buffers into the banks
Xbuf_fine5 l_fine5 vss vss vdd vdd a_fine5 sky130_fd_sc_hd__buf_2
Xbuf_fine4 l_fine4 vss vss vdd vdd a_fine4 sky130_fd_sc_hd__buf_2
Xbuf_fine3 l_fine3 vss vss vdd vdd a_fine3 sky130_fd_sc_hd__buf_2
Xbuf_fine2 l_fine2 vss vss vdd vdd a_fine2 sky130_fd_sc_hd__buf_2
Xbuf_fine1 l_fine1 vss vss vdd vdd a_fine1 sky130_fd_sc_hd__buf_2
Xbuf_fine0 l_fine0 vss vss vdd vdd a_fine0 sky130_fd_sc_hd__buf_2
Xbuf_coarse4 l_coarse4 vss vss vdd vdd a_coarse4 sky130_fd_sc_hd__buf_2
Xbuf_coarse3 l_coarse3 vss vss vdd vdd a_coarse3 sky130_fd_sc_hd__buf_2
Xbuf_coarse2 l_coarse2 vss vss vdd vdd a_coarse2 sky130_fd_sc_hd__buf_2
Xbuf_coarse1 l_coarse1 vss vss vdd vdd a_coarse1 sky130_fd_sc_hd__buf_2
Xbuf_coarse0 l_coarse0 vss vss vdd vdd a_coarse0 sky130_fd_sc_hd__buf_2

.include "$ROOT/cells/tvn_ilcm.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* start-up: a small differential step about the core's common mode
.ic v(xtop.tank_p)={tank_cm+0.05} v(xtop.tank_n)={tank_cm-0.05}

* KLU: the sparse solver spent a fifth to a quarter of these runs factoring
.option klu
.options method=trap
.tran {step} {stop} 0 {step}
.control
set num_threads=1
* a short transient as the fallback operating point, since gmin and source stepping fail at ff_cold
optran 1 1 1 10p 2n 0
set wr_singlescale
set wr_vecnames
save ref_src clk_out xtop.tank_p xtop.tank_n xtop.inj_pulse
run
wrdata waves.txt v(ref_src) v(clk_out) v(xtop.tank_p)-v(xtop.tank_n) v(xtop.inj_pulse)
eprvcd inj_boost sync_req inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine5 fine4 fine3 fine2 fine1 fine0 coarse4 coarse3 coarse2 coarse1 coarse0 state2 state1 state0 > logic.vcd
quit
.endc
.end
