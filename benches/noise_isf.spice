Turvane impulse sensitivity: the free-running oscillator with a train of small charge kicks on the tank

.param coarse=16 fine=32 stop=200n step=5p

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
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

* blocks
* The core has its own supply source, so its current can be read apart from the loads'.
Xbias vdd vss vbp vbn_cml tvn_bias
Xcore tank_p tank_n vdd_core vss vbp tvn_core
Xline tank_p tank_n t2_p t2_n tvn_line
Xcoarse tank_p tank_n coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss tvn_bank_coarse
Xfine t2_p t2_n fine5 fine4 fine3 fine2 fine1 fine0 vdd vss tvn_bank_fine
Xinj tank_p tank_n inj_pulse inj_pulse_boost vss tvn_inj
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

* injection held off
Vinj_hold inj_hold vss 0
Rinj_hold inj_hold inj_pulse 1k
Rinj_hold_boost inj_hold inj_pulse_boost 1k

* start-up kick
* A current pulse rather than .ic, because .ic on the tank would also force its common mode.
Ikick tank_n tank_p PULSE(0 30m 10p 20p 20p 80p 1)

* charge kicks
* Held at zero here. The bench sets them in each branch of the paused run with alter, so a kick's
* corners set no breakpoint and the branches keep the same time points as the run without kicks.
Ikicks tank_n tank_p PULSE(0 0 1 20p 20p 0 5n)

* KLU finds the operating point at ff_cold where Sparse's gmin and source stepping both fail
.option klu
.options method=trap
.tran {step} {stop} 0 {step}
.end
