Retimer bench: retimer and TSPC chain on a divide-by-2 source, with and without a reference

* Case settings, changed by the control block below
.param supply_start=1 ramp=100n
.param ref_level=0 ref_first=2n ref_gap=0 ref_stop=1
.param sync_first=1 sync_end=2 sync_again=3

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supplies
Vdd vdd 0 PWL(0 {vdd*supply_start} {ramp} {vdd})
Vss vss 0 0

* divide-by-2 clock, 2 GHz for the 4.0 GHz tank
Vdiv2 div2_source 0 PULSE(0 {vdd} 0.1n 40p 40p 210p 500p)
Xbuf_div2 div2_source vss vss vdd vdd div2 sky130_fd_sc_hd__buf_4

* Reference, 125 MHz. Its first three rises come at ref_first, the next three ref_gap later, and
* ref_stop blanks every pulse from the fourth on, so the reference ends low after the fourth rise.
Vref ref_source 0 PWL(0 0
+ {ref_first} 0 {ref_first+0.1n} {vdd*ref_level} {ref_first+4n} {vdd*ref_level} {ref_first+4.1n} 0
+ {ref_first+8n} 0 {ref_first+8.1n} {vdd*ref_level} {ref_first+12n} {vdd*ref_level} {ref_first+12.1n} 0
+ {ref_first+16n} 0 {ref_first+16.1n} {vdd*ref_level} {ref_first+20n} {vdd*ref_level} {ref_first+20.1n} 0
+ {ref_first+24n+ref_gap} 0 {ref_first+24.1n+ref_gap} {vdd*ref_level}
+ {ref_first+28n+ref_gap} {vdd*ref_level} {ref_first+28.1n+ref_gap} 0
+ {ref_first+32n+ref_gap} 0 {ref_first+32.1n+ref_gap} {vdd*ref_level*ref_stop}
+ {ref_first+36n+ref_gap} {vdd*ref_level*ref_stop} {ref_first+36.1n+ref_gap} 0
+ {ref_first+40n+ref_gap} 0 {ref_first+40.1n+ref_gap} {vdd*ref_level*ref_stop}
+ {ref_first+44n+ref_gap} {vdd*ref_level*ref_stop} {ref_first+44.1n+ref_gap} 0)
Xbuf_ref ref_source vss vss vdd vdd ref_buf sky130_fd_sc_hd__buf_2

* sync request from the logic, high from sync_first to sync_end and again from sync_again
Vsync sync_source 0 PWL(0 0 {sync_first} 0 {sync_first+0.1n} {vdd} {sync_end} {vdd} {sync_end+0.1n} 0
+ {sync_again} 0 {sync_again+0.1n} {vdd})
Xbuf_sync sync_source vss vss vdd vdd sync_req sky130_fd_sc_hd__buf_2

* retimer and TSPC chain as in the top netlist
Xdiv4 vdd vss div2 rst div4 tvn_tspc2
Xdiv8 vdd vss div4 rst div8 tvn_tspc2
Xdiv16 vdd vss div8 rst div16 tvn_tspc2_slow
Xdiv32 vdd vss div16 rst div32 tvn_tspc2_slow
Xdiv64 vdd vss div32 rst clk_log tvn_tspc2_slow
Xretime vdd vss ref_buf div2 div4 div8 div16 sync_req rst phase2 phase1 phase0 tvn_retime

* wire estimates of the top netlist, and the detector's share of div2
Cwire_ref_buf ref_buf vss 8f
Cwire_div2 div2 vss 5f
Cwire_rst rst vss 8f
Cwire_clk_log clk_log vss 10f
Cwire_div4 div4 vss 5f
Cwire_div8 div8 vss 5f
Cwire_div16 div16 vss 5f
Cwire_div32 div32 vss 5f
Cwire_phase2 phase2 vss 6f
Cwire_phase1 phase1 vss 6f
Cwire_phase0 phase0 vss 6f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* power-up with the reference held low
* The counting runs take 25 ps steps, which keep every edge of div2 and cost half the time of
* the 10 ps that the terminal voltages need.
alterparam supply_start = 0
reset
tran 25p 400n 0 25p
wrdata ramp.txt v(vdd) v(div2) v(ref_buf) v(sync_req) v(rst) v(clk_log)
destroy all

* reference stopped after the rise that takes the sync request
alterparam supply_start = 1
alterparam ref_level = 1
alterparam ref_stop = 0
alterparam sync_first = 20n
alterparam sync_end = 2
alterparam sync_again = 3
reset
tran 25p 340n 0 25p
wrdata stopped.txt v(vdd) v(div2) v(ref_buf) v(sync_req) v(rst) v(clk_log)
destroy all

* A first request aligns the chain, and a second one lands near a clk_log rise at eight phases
* of div2. The gap sets where the second reset starts against clk_log.
* Only the first phase saves every node for the terminal voltages, so only it takes 10 ps steps.
alterparam ref_stop = 1
alterparam sync_first = 0.5n
alterparam sync_end = 12n
alterparam sync_again = 20n
foreach phase 0 1 2 3 4 5 6 7
  let gap = 1.0e-9 + $phase * 62.5e-12
  alterparam ref_gap = $&gap
  reset
  if $phase = 0
    tran 10p 60n 0 10p
    wrdata nodes.txt all
  else
    tran 25p 60n 0 25p
  end
  wrdata phase_$phase v(vdd) v(div2) v(ref_buf) v(sync_req) v(rst) v(clk_log)
  destroy all
end
quit
.endc
.end
