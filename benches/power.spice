Turvane analog power in lock: the whole analog deck at held LOCKED codes, each block group on its own ammeter

.param coarse=16 fine=32 trim=96 f_ref=125e6
.param ref_delay=21n stop=150n step=5p tank_cm=0.6

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference through 50 ohm with 100 ps edges, high until its first rising edge
Vref ref_src vss PULSE({vdd} 0 {ref_delay-0.5/f_ref} 100p 100p {0.5/f_ref-100p} {1/f_ref})
Rref ref_src ref_in 50

Xtop vdd vss ref_in clk_out clk_log ref_buf early phase2 phase1 phase0
+ a_coarse4 a_coarse3 a_coarse2 a_coarse1 a_coarse0 a_fine5 a_fine4 a_fine3 a_fine2 a_fine1 a_fine0
+ a_trim7 a_trim6 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_inj_en a_inj_boost a_sync_req tvn_ilcm
Cconverter clk_out vss 30f

* held LOCKED codes
* In LOCKED the codes move less than once a millisecond, only segment A pulses and the gate takes out one
* pulse in 256, so the logic's outputs are held at their lock values. Their drivers are the logic's.
Vcoarse4 a_coarse4 vss {vdd*(floor(coarse/16)-2*floor(coarse/32))}
Vcoarse3 a_coarse3 vss {vdd*(floor(coarse/8)-2*floor(coarse/16))}
Vcoarse2 a_coarse2 vss {vdd*(floor(coarse/4)-2*floor(coarse/8))}
Vcoarse1 a_coarse1 vss {vdd*(floor(coarse/2)-2*floor(coarse/4))}
Vcoarse0 a_coarse0 vss {vdd*(coarse-2*floor(coarse/2))}
Vfine5 a_fine5 vss {vdd*(floor(fine/32)-2*floor(fine/64))}
Vfine4 a_fine4 vss {vdd*(floor(fine/16)-2*floor(fine/32))}
Vfine3 a_fine3 vss {vdd*(floor(fine/8)-2*floor(fine/16))}
Vfine2 a_fine2 vss {vdd*(floor(fine/4)-2*floor(fine/8))}
Vfine1 a_fine1 vss {vdd*(floor(fine/2)-2*floor(fine/4))}
Vfine0 a_fine0 vss {vdd*(fine-2*floor(fine/2))}
Vtrim7 a_trim7 vss {vdd*(floor(trim/128)-2*floor(trim/256))}
Vtrim6 a_trim6 vss {vdd*(floor(trim/64)-2*floor(trim/128))}
Vtrim5 a_trim5 vss {vdd*(floor(trim/32)-2*floor(trim/64))}
Vtrim4 a_trim4 vss {vdd*(floor(trim/16)-2*floor(trim/32))}
Vtrim3 a_trim3 vss {vdd*(floor(trim/8)-2*floor(trim/16))}
Vtrim2 a_trim2 vss {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 a_trim1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 a_trim0 vss {vdd*(trim-2*floor(trim/2))}
Vinj_en a_inj_en vss {vdd}
Vinj_boost a_inj_boost vss 0
Vsync_req a_sync_req vss 0

.include "$ROOT/cells/tvn_ilcm.spice"

* start-up: a small differential step about the core's common mode
.ic v(xtop.tank_p)={tank_cm+0.05} v(xtop.tank_n)={tank_cm-0.05}

* KLU: the sparse solver spent a fifth to a quarter of these runs factoring
.option klu
.options method=trap
.tran {step} {stop} 0 {step}
.control
set num_threads=1
* a short transient as the fallback operating point, since gmin and source stepping can fail here
optran 1 1 1 10p 2n 0
set wr_singlescale
set wr_vecnames
save ref_src clk_out xtop.tank_p xtop.tank_n xtop.inj_pulse vdd#branch
save v.xtop.vsupply_bias#branch v.xtop.vsupply_reference#branch v.xtop.vsupply_core#branch
save v.xtop.vsupply_banks#branch v.xtop.vsupply_divider#branch v.xtop.vsupply_tspc#branch
save v.xtop.vsupply_output#branch
run
wrdata waves.txt v(ref_src) v(clk_out) v(xtop.tank_p)-v(xtop.tank_n) v(xtop.inj_pulse) i(vdd)
+ i(v.xtop.vsupply_bias) i(v.xtop.vsupply_reference) i(v.xtop.vsupply_core) i(v.xtop.vsupply_banks)
+ i(v.xtop.vsupply_divider) i(v.xtop.vsupply_tspc) i(v.xtop.vsupply_output)
quit
.endc
.end
