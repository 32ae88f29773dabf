Turvane free-running oscillator: tank, core, banks, bias and the blocks that load the tank

.param coarse=16 fine=32 coarse_step=0 fine_step=0 count=1 kick=30m dvdd=0
.param settle=2.5n window=1.5n step=5p stress=0
.csparam stress={stress}
.csparam coarse={coarse}
.csparam fine={fine}
.csparam coarse_step={coarse_step}
.csparam fine_step={fine_step}
.csparam count={count}
.csparam supply={vdd}
.csparam tstep={step}
.csparam tstart={settle}
.csparam tstop={settle+window}

Vdd vdd 0 {vdd+dvdd}
Vcore vdd_core 0 {vdd+dvdd}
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

* KLU finds the operating point at ff_cold where Sparse's gmin and source stepping both fail
.option klu
* Gmin stepping is skipped. At ff_cold it fails with KLU as well, after plain Newton, and source stepping
* finds the point from zero. Going straight to it saves about 2000 iterations an operating point and moves
* no code's frequency by more than 20 Hz.
.option gminsteps=0
.options method=trap

* kick
* A current pulse rather than .ic, because .ic on the tank would also force its common mode, which
* the core sets only at run time. About 3 pC leaves the tank near its final swing.
Ikick tank_n tank_p PULSE(0 {kick} 10p 20p 20p 80p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n vcore#branch
* every node, for the largest voltage across a device's terminals
if stress > 0
  save all
end

* One ngspice process walks a run of codes, each from its own operating point, which saves the
* netlist's parsing for every code after the first.
let index = 0
while index < count
  let code = coarse + index * coarse_step
  let bit = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vcoarse4 = bit
  let bit = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vcoarse3 = bit
  let bit = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vcoarse2 = bit
  let bit = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vcoarse1 = bit
  let bit = supply * (code - 2 * floor(code / 2))
  alter vcoarse0 = bit
  let code = fine + index * fine_step
  let bit = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vfine5 = bit
  let bit = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vfine4 = bit
  let bit = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vfine3 = bit
  let bit = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vfine2 = bit
  let bit = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vfine1 = bit
  let bit = supply * (code - 2 * floor(code / 2))
  alter vfine0 = bit
  tran $&tstep $&tstop $&tstart $&tstep
  wrdata waves_$&index v(tank_p)-v(tank_n) i(vcore) v(tank_p)+v(tank_n)
  if stress > 0
    wrdata nodes.txt all
  end
  destroy all
  let index = index + 1
end
quit
.endc
.end
