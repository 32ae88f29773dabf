Turvane loop fit: oscillator, injection, reference path and detector at fixed codes

.param coarse=16 fine=32 trim=255 inj_on=1 boost=1 f_ref=125e6
.param ref_delay=41n stop=100n step=5p tank_cm=0.6

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference through 50 ohm with 100 ps edges
* It starts high and first rises at ref_delay, so the pulse gate's flop, which has no reset, samples
* inj_en on a falling edge before the first pulse.
Vref ref_src vss PULSE({vdd} 0 {ref_delay-0.5/f_ref} 100p 100p {0.5/f_ref-100p} {1/f_ref})
Rref ref_src ref_in 50

* fixed codes and enable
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
Vinj_en a_inj_en vss {vdd*inj_on}
Vinj_boost a_inj_boost vss {vdd*boost}

* blocks: the top netlist's reference path, tank and detector, without the TSPC chain and retimer
Xbias vdd vss vbp vbn_cml tvn_bias
Xrefbuf vdd vss ref_in a_inj_en a_inj_boost inj_pulse inj_pulse_boost ref_buf tvn_refbuf
Xsamptrim vdd vss ref_buf a_trim7 a_trim6 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 samp_clk tvn_samptrim
Xinj tank_p tank_n inj_pulse inj_pulse_boost vss tvn_inj
Xcore tank_p tank_n vdd vss vbp tvn_core
Xline tank_p tank_n t2_p t2_n tvn_line
Xcoarse tank_p tank_n a_coarse4 a_coarse3 a_coarse2 a_coarse1 a_coarse0 vdd vss tvn_bank_coarse
Xfine t2_p t2_n a_fine5 a_fine4 a_fine3 a_fine2 a_fine1 a_fine0 vdd vss tvn_bank_fine
Xdiv2 tank_p tank_n div2_p div2_n div2 vdd vss vbn_cml tvn_div2cml
Xdiv4 vdd vss div2 vss div4 tvn_tspc2
Xbbpd div2_p div2_n samp_clk early vdd vss tvn_bbpd
Xoutbuf tank_p tank_n clk_out vdd vss tvn_outbuf

* loads and wire estimates, as in the top netlist
Cconverter clk_out vss 30f
Cwire_clk_out clk_out vss 5f
Cwire_ref_buf ref_buf vss 8f
Cwire_inj_pulse inj_pulse vss 4f
Cwire_inj_pulse_boost inj_pulse_boost vss 4f
Cwire_samp_clk samp_clk vss 3f
Cwire_div2_p div2_p vss 4f
Cwire_div2_n div2_n vss 4f
* the retimer's clock input and the wire
Cwire_div2 div2 vss 8f
Cwire_div4 div4 vss 5f
Cwire_early early vss 6f
Cwire_tank_p tank_p vss 15f
Cwire_tank_n tank_n vss 15f
Cwire_vbp vbp vss 10f
Cwire_vbn_cml vbn_cml vss 8f

* start-up: a small differential step about the core's common mode
.ic v(tank_p)={tank_cm+0.05} v(tank_n)={tank_cm-0.05}

* KLU: the sparse solver spent a fifth to a quarter of these runs factoring
.option klu
.options method=trap
.tran {step} {stop} 0 {step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref_src inj_pulse tank_p tank_n div2_p div2_n samp_clk
run
wrdata waves.txt v(ref_src) v(inj_pulse) v(tank_p)-v(tank_n) v(tank_p)+v(tank_n) v(div2_p) v(div2_n) v(samp_clk)
quit
.endc
.end
