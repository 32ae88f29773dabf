Model bench divider deck: CML divide-by-2, TSPC chain, retimer and output buffer on a driven tank

.param f_tank=4g tank_cm=0.56 tank_peak=1.1
.param first_edge=2.2n stop=11n step=10p
.csparam tstep={step}
.csparam tstop={stop}

* The reference period is 6 tank cycles, so the captured divider phase moves by three every cycle.
* A period of 34.5 cycles stopped ngspice with a vanishing step at the third edge.
.param ref_period={6/f_tank}

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* tank stand-in: each side through 50 ohm at the oscillator's own common mode and differential peak
Vtank_p source_p 0 SIN({tank_cm} {tank_peak/2} {f_tank} 0 0 0)
Vtank_n source_n 0 SIN({tank_cm} {tank_peak/2} {f_tank} 0 0 180)
Rsource_p source_p tank_p 50
Rsource_n source_n tank_n 50
Ctank_p tank_p vss 200f
Ctank_n tank_n vss 200f

* ref_buf from the reference buffer's stand-in, and the logic's sync_req and a held sample clock
Vref ref_source 0 PULSE(0 {vdd} {first_edge} 100p 100p {ref_period/2-100p} {ref_period})
Xbuf_ref ref_source vss vss vdd vdd ref_buf sky130_fd_sc_hd__buf_2
Xbuf_request vss vss vss vdd vdd sync_req sky130_fd_sc_hd__buf_2
Xbuf_sample vss vss vss vdd vdd samp_clk sky130_fd_sc_hd__buf_2

* blocks
Xbias vdd vss vbp vbn_cml tvn_bias
Xdiv2 tank_p tank_n div2_p div2_n div2 vdd vss vbn_cml tvn_div2cml
Xdiv4 vdd vss div2 rst div4 tvn_tspc2
Xdiv8 vdd vss div4 rst div8 tvn_tspc2
Xdiv16 vdd vss div8 rst div16 tvn_tspc2_slow
Xdiv32 vdd vss div16 rst div32 tvn_tspc2_slow
Xdiv64 vdd vss div32 rst clk_log tvn_tspc2_slow
Xretime vdd vss ref_buf div2 div4 div8 div16 sync_req rst phase2 phase1 phase0 tvn_retime
Xbbpd div2_p div2_n samp_clk early vdd vss tvn_bbpd
Xoutbuf tank_p tank_n clk_out vdd vss tvn_outbuf

* loads and wire estimates, as in the top netlist
Cconverter clk_out vss 30f
Cwire_clk_out clk_out vss 5f
Cwire_ref_buf ref_buf vss 8f
Cwire_div2_p div2_p vss 4f
Cwire_div2_n div2_n vss 4f
Cwire_div2 div2 vss 5f
Cwire_rst rst vss 8f
Cwire_clk_log clk_log vss 10f
Cwire_div4 div4 vss 5f
Cwire_div8 div8 vss 5f
Cwire_div16 div16 vss 5f
Cwire_div32 div32 vss 5f
Cwire_early early vss 6f
Cwire_phase2 phase2 vss 6f
Cwire_phase1 phase1 vss 6f
Cwire_phase0 phase0 vss 6f
Cwire_tank_p tank_p vss 15f
Cwire_tank_n tank_n vss 15f

* Start the latches off their balanced point, which the operating point would otherwise hold.
.ic v(div2_p)={vdd} v(div2_n)={vdd-0.45}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(tank_p) v(tank_n) v(div2_p) v(div2_n) v(div2) v(div4) v(div8) v(div16) v(div32) v(clk_log)
+ v(ref_buf) v(phase2) v(phase1) v(phase0) v(clk_out)
tran $&tstep $&tstop 0 $&tstep
wrdata waves.txt v(vdd) v(tank_p)-v(tank_n) v(div2_p)-v(div2_n) v(div2) v(div4) v(div8) v(div16) v(div32)
+ v(clk_log) v(ref_buf) v(phase2) v(phase1) v(phase0) v(clk_out)
quit
.endc
.end
