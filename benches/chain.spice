TSPC chain bench: clk_log division from the CML divider on a 4 GHz tank, reference and sync request low

.param fin=4g cm_in=0.56 peak_in=0.5

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlow low_source 0 0

* tank stand-in
Vin_p tank_p 0 SIN({cm_in} {peak_in} {fin} 0 0 0)
Vin_n tank_n 0 SIN({cm_in} {peak_in} {fin} 0 0 180)

* bias, dividers and retimer as in the top netlist
Xbias vdd vss vbp vbn_cml tvn_bias
Xdiv2 tank_p tank_n div2_p div2_n div2 vdd vss vbn_cml tvn_div2cml
Xdiv4 vdd vss div2 rst div4 tvn_tspc2
Xdiv8 vdd vss div4 rst div8 tvn_tspc2
Xdiv16 vdd vss div8 rst div16 tvn_tspc2_slow
Xdiv32 vdd vss div16 rst div32 tvn_tspc2_slow
Xdiv64 vdd vss div32 rst clk_log tvn_tspc2_slow
Xretime vdd vss ref_buf div2 div4 div8 div16 sync_req rst phase2 phase1 phase0 tvn_retime

* logic-side drivers, held low
Xbuf_ref low_source vss vss vdd vdd ref_buf sky130_fd_sc_hd__buf_2
Xbuf_sync low_source vss vss vdd vdd sync_req sky130_fd_sc_hd__buf_2

* wire estimates of the top netlist
Cwire_div2_p div2_p vss 4f
Cwire_div2_n div2_n vss 4f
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

* Start the CML latches off their balanced point, which the operating point would otherwise hold.
.ic v(div2_p)={vdd} v(div2_n)={vdd-0.45}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20p 140n 0 20p
wrdata chain.txt v(tank_p) v(tank_n) v(vdd) v(rst) v(clk_log)
rusage time
quit
.endc
.end
