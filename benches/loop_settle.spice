Turvane loop settling run: fitted oscillator and dividers around the transistor reference path and logic

.param coarse=16 fine=34 trim=96 rst_release=2n
.param ref_delay=20n f_ref=125e6 stop=1.3u step=20p theta_start=0
.param f_target=4e9 f_zero=4e9 coarse_zero=16 fine_zero=32 fine_slope=-0.6e6 coarse_slope=-25e6
.param c_offset=0 c_sin=-0.05 c_cos=0 c_offset_boost=0 c_sin_boost=-0.1 c_cos_boost=0 width=40p div2_delay=30p div2_cm=1.5 div2_amp=0.25 tank_cm=0.6

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference through 50 ohm with 100 ps edges, high until its first rising edge
Vref ref_src vss PULSE({vdd} 0 {ref_delay-0.5/f_ref} 100p 100p {0.5/f_ref-100p} {1/f_ref})
Rref ref_src ref_in 50

* transistor reference path and detector
Xrefbuf vdd vss ref_in a_inj_en a_inj_boost inj_pulse inj_pulse_boost ref_buf tvn_refbuf
Xsamptrim vdd vss ref_buf a_trim7 a_trim6 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 samp_clk tvn_samptrim
Xbbpd div2_p div2_n samp_clk early vdd vss tvn_bbpd

* injection gates as the pulse's load, drains at the tank's common mode
Vtank tank vss {tank_cm}
Xinj tank tank inj_pulse inj_pulse_boost vss tvn_inj

* fitted oscillator and dividers, taking the code bits straight from the bridge
Xosc inj_pulse inj_pulse_boost l_coarse4 l_coarse3 l_coarse2 l_coarse1 l_coarse0 l_fine5 l_fine4 l_fine3 l_fine2 l_fine1 l_fine0
+ div2_p div2_n div2 clk_log theta vdd vss tvn_osc_fit f_target={f_target} f_zero={f_zero} coarse_zero={coarse_zero}
+ fine_zero={fine_zero} fine_slope={fine_slope} coarse_slope={coarse_slope} c_offset={c_offset} c_sin={c_sin}
+ c_cos={c_cos} c_offset_boost={c_offset_boost} c_sin_boost={c_sin_boost} c_cos_boost={c_cos_boost}
+ width={width} div2_delay={div2_delay} div2_cm={div2_cm} div2_amp={div2_amp}

* logic
.model logic d_cosim simulation="$ROOT/build/cosim/tvn_logic_cosim.so" delay=800p
.include "$ROOT/benches/loop_logic.spice"
.include "$ROOT/benches/osc_fit.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
Vphase2 phase2 vss 0
Vphase1 phase1 vss 0
Vphase0 phase0 vss 0

* wire estimates
* The fitted div2 drives nothing here, so it has no wire: a load on its sharp edges halved the time step.
Cwire_ref_buf ref_buf vss 8f
Cwire_inj_pulse inj_pulse vss 4f
Cwire_inj_pulse_boost inj_pulse_boost vss 4f
Cwire_samp_clk samp_clk vss 3f
Cwire_clk_log clk_log vss 10f
Cwire_early early vss 6f
Cwire_a_inj_en a_inj_en vss 6f
Cwire_a_inj_boost a_inj_boost vss 6f
Cwire_a_trim7 a_trim7 vss 6f
Cwire_a_trim6 a_trim6 vss 6f
Cwire_a_trim5 a_trim5 vss 6f
Cwire_a_trim4 a_trim4 vss 6f
Cwire_a_trim3 a_trim3 vss 6f
Cwire_a_trim2 a_trim2 vss 6f
Cwire_a_trim1 a_trim1 vss 6f
Cwire_a_trim0 a_trim0 vss 6f

.ic v(theta)={theta_start}
* KLU: the sparse solver spent a fifth to a quarter of these runs factoring
.option klu
.options method=trap
.tran {step} {stop} 0 {step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref_src inj_pulse theta
run
wrdata waves.txt v(ref_src) v(inj_pulse) v(theta)
eprvcd inj_boost sync_req inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine5 fine4 fine3 fine2 fine1 fine0 coarse4 coarse3 coarse2 coarse1 coarse0 state2 state1 state0 > logic.vcd
quit
.endc
.end
