Turvane fine sweep in place: the free-running oscillator counts through every fine code at one coarse code

.param coarse=16 lead=60n dwell=12n hold=14n edge=100p step=5p kick=30m
.csparam tstep={step}
.csparam tstop={lead+64*dwell+3*hold}

Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Vss vss 0 0

* coarse code
Vcoarse4 coarse4 vss {vdd*(floor(coarse/16)-2*floor(coarse/32))}
Vcoarse3 coarse3 vss {vdd*(floor(coarse/8)-2*floor(coarse/16))}
Vcoarse2 coarse2 vss {vdd*(floor(coarse/4)-2*floor(coarse/8))}
Vcoarse1 coarse1 vss {vdd*(floor(coarse/2)-2*floor(coarse/4))}
Vcoarse0 coarse0 vss {vdd*(coarse-2*floor(coarse/2))}

* fine code counter
* Code n is held from lead + n*dwell + hold*floor((n-1)/16) until code n+1 (code 0 from the start), so
* codes 16, 32 and 48 are held for dwell+hold, because the carries into them switch the most units
* and take longest to settle. Each 16-code block counts evenly, so bits 3 to 5 are plain pulse trains and bits 0 to 2
* are one pulse train a block, in series. Every edge starts on a code boundary.
Vfine5 fine5 vss PULSE(0 {vdd} {lead+32*dwell+hold} {edge} {edge} {64*dwell} {128*dwell} 1)
Vfine4 fine4 vss PULSE(0 {vdd} {lead+16*dwell} {edge} {edge} {16*dwell+hold-edge} {32*dwell+2*hold} 2)
Vfine3 fine3 vss PULSE(0 {vdd} {lead+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell+hold} 4)
Vfine2_0 fine2 fine2_1 PULSE(0 {vdd} {lead+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell} 2)
Vfine2_1 fine2_1 fine2_2 PULSE(0 {vdd} {lead+20*dwell+hold} {edge} {edge} {4*dwell-edge} {8*dwell} 2)
Vfine2_2 fine2_2 fine2_3 PULSE(0 {vdd} {lead+36*dwell+2*hold} {edge} {edge} {4*dwell-edge} {8*dwell} 2)
Vfine2_3 fine2_3 vss PULSE(0 {vdd} {lead+52*dwell+3*hold} {edge} {edge} {4*dwell-edge} {8*dwell} 2)
Vfine1_0 fine1 fine1_1 PULSE(0 {vdd} {lead+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell} 4)
Vfine1_1 fine1_1 fine1_2 PULSE(0 {vdd} {lead+18*dwell+hold} {edge} {edge} {2*dwell-edge} {4*dwell} 4)
Vfine1_2 fine1_2 fine1_3 PULSE(0 {vdd} {lead+34*dwell+2*hold} {edge} {edge} {2*dwell-edge} {4*dwell} 4)
Vfine1_3 fine1_3 vss PULSE(0 {vdd} {lead+50*dwell+3*hold} {edge} {edge} {2*dwell-edge} {4*dwell} 4)
Vfine0_0 fine0 fine0_1 PULSE(0 {vdd} {lead+dwell} {edge} {edge} {dwell-edge} {2*dwell} 8)
Vfine0_1 fine0_1 fine0_2 PULSE(0 {vdd} {lead+17*dwell+hold} {edge} {edge} {dwell-edge} {2*dwell} 8)
Vfine0_2 fine0_2 fine0_3 PULSE(0 {vdd} {lead+33*dwell+2*hold} {edge} {edge} {dwell-edge} {2*dwell} 8)
Vfine0_3 fine0_3 vss PULSE(0 {vdd} {lead+49*dwell+3*hold} {edge} {edge} {dwell-edge} {2*dwell} 8)

* blocks, as in the osc bench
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

* KLU finds the operating point at ff_cold where Sparse's gmin and source stepping both fail
.option klu
* Gmin stepping is skipped. At ff_cold it fails with KLU as well, after plain Newton, and source stepping
* finds the point from zero. Going straight to it saves about 2000 iterations an operating point and moves
* no code's frequency by more than 20 Hz.
.option gminsteps=0
.options method=trap

* kick
Ikick tank_n tank_p PULSE(0 {kick} 10p 20p 20p 80p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n vcore#branch
tran $&tstep $&tstop 0 $&tstep
wrdata waves v(tank_p)-v(tank_n) i(vcore)
quit
.endc
.end
