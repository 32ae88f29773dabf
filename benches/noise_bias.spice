Turvane oscillator noise at one bias point of the cycle: tank nodes forced, .noise of the differential current

.param coarse=16 fine=32 vp=0.6 vn=0.6 fstart=1e4 fstop=1e10
.csparam fstart={fstart}
.csparam fstop={fstop}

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

* tank nodes forced at the sampled voltages
* The sources take every device's noise current into the tank, and the two current-controlled sources
* put half their difference on sense, which is the differential charge that the kicks of the impulse
* sensitivity run deliver. The line's DC path between the forced nodes only adds a current through them.
Vtank_p tank_p vss {vp}
Vtank_n tank_n vss {vn}
Hsense_p sense_half vss Vtank_p 0.5
Hsense_n sense sense_half Vtank_n -0.5
* .noise needs an input source, and this one reaches nothing
Vinput input vss 0 ac 1
Rinput input vss 1k

* blocks, as in the oscillator bench
Xbias vdd vss vbp vbn_cml tvn_bias
Xcore tank_p tank_n vdd vss vbp tvn_core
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

* injection held off
Vinj_hold inj_hold vss 0
Rinj_hold inj_hold inj_pulse 1k
Rinj_hold_boost inj_hold inj_pulse_boost 1k

* The default solver, because KLU breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vinput dec 4 $&fstart $&fstop 1
setplot noise1
wrdata noise.txt onoise_spectrum
wrdata devices.txt all
quit
.endc
.end
