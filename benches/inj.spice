Turvane injection: oscillator with its loads, the reference path and the injection pair

.param coarse=16 fine=32 f_ref=125e6 inj_on=1 boost=1
.param ref_delay=40n stop=100n step=5p

Vdd vdd 0 {vdd}
Vss vss 0 0

* codes
Vcoarse4 coarse4 vss {vdd*(floor(coarse/16)-2*floor(coarse/32))}
Vcoarse3 coarse3 vss {vdd*(floor(coarse/8)-2*floor(coarse/16))}
Vcoarse2 coarse2 vss {vdd*(floor(coarse/4)-2*floor(coarse/8))}
Vcoarse1 coarse1 vss {vdd*(floor(coarse/2)-2*floor(coarse/4))}
Vcoarse0 coarse0 vss {vdd*(coarse-2*floor(coarse/2))}
Vfine5 fine5 vss {vdd*(floor(fine/32)-2*floor(fine/64))}
Vfine4 fine4 vss {vdd*(floor(fine/16)-2*floor(fine/32))}
Vfine3 fine3 vss {vdd*(floor(fine/8)-2*floor(fine/16))}
Vfine2 fine2 vss {vdd*(floor(fine/4)-2*floor(fine/8))}
Vfine1 fine1 vss {vdd*(floor(fine/2)-2*floor(fine/4))}
Vfine0 fine0 vss {vdd*(fine-2*floor(fine/2))}
Vinj_en inj_en vss {vdd*inj_on}
Vinj_boost inj_boost vss {vdd*boost}

* reference through 50 ohm with 100 ps edges
* It starts high and first rises at ref_delay, so the first falling edge loads the pulse gate. The bench
* holds it high in its free run and rewrites this pulse in each fork.
Vref ref_src vss PULSE({vdd} 0 {ref_delay-0.5/f_ref} 100p 100p {0.5/f_ref-100p} {1/f_ref})
Rref ref_src ref_in 50

* blocks
Xbias vdd vss vbp vbn_cml tvn_bias
Xrefbuf vdd vss ref_in inj_en inj_boost inj_pulse inj_pulse_boost ref_buf tvn_refbuf
Xinj tank_p tank_n inj_pulse inj_pulse_boost vss tvn_inj
Xcore tank_p tank_n vdd vss vbp tvn_core
Xline tank_p tank_n t2_p t2_n tvn_line
Xcoarse tank_p tank_n coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss tvn_bank_coarse
Xfine t2_p t2_n fine5 fine4 fine3 fine2 fine1 fine0 vdd vss tvn_bank_fine
Xdiv2 tank_p tank_n div2_p div2_n div2 vdd vss vbn_cml tvn_div2cml
Xoutbuf tank_p tank_n clk_out vdd vss tvn_outbuf

* loads and wire estimates, as in the top netlist
Cconverter clk_out vss 30f
Cwire_clk_out clk_out vss 5f
Cwire_div2_p div2_p vss 4f
Cwire_div2_n div2_n vss 4f
Cwire_div2 div2 vss 13f
Cwire_inj_pulse inj_pulse vss 4f
Cwire_inj_pulse_boost inj_pulse_boost vss 4f
Cwire_tank_p tank_p vss 15f
Cwire_tank_n tank_n vss 15f
* sample trim, retimer and logic on ref_buf
Cref_buf ref_buf vss 30f

* kick
* A current pulse rather than .ic, which would also force the tank's common mode.
Ikick tank_n tank_p PULSE(0 30m 10p 20p 20p 80p 1)

* KLU: the sparse solver spent a seventh of these runs factoring, with the same Newton steps
.option klu
.options method=trap
.tran {step} {stop} 0 {step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n ref_buf inj_pulse inj_pulse_boost
run
wrdata waves.txt v(tank_p)-v(tank_n) v(tank_p)+v(tank_n) v(ref_buf) v(inj_pulse) v(inj_pulse_boost)
quit
.endc
.end
