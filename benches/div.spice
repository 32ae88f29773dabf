Divider bench: CML divide-by-2 on a driven tank, and a TSPC stage on a shaped clock

.param fin=4g fclk=2g
.param cm_in=0.6 peak_in=0.4

* supplies
Vdd vdd 0 {vdd}
Vdd_cml vdd_cml 0 {vdd}
Vss vss 0 0
Vrst rst 0 0

* bias block
Xbias vdd vss vbp vbn_cml tvn_bias

* tank stand-in: 50 ohm source and the side's own capacitance
Vin_p source_p 0 SIN({cm_in} {peak_in} {fin} 0 0 0)
Vin_n source_n 0 SIN({cm_in} {peak_in} {fin} 0 0 180)
Rsource_p source_p tank_p 50
Rsource_n source_n tank_n 50
Ctank_p tank_p vss 200f
Ctank_n tank_n vss 200f

* CML divider with the first TSPC stage, retimer and detector loads
Xdiv2 tank_p tank_n div2_p div2_n div2 vdd_cml vss vbn_cml tvn_div2cml
Cwire_div2_p div2_p vss 4f
Cwire_div2_n div2_n vss 4f
Cretime_div2 div2 vss 8f
Cwire_div2 div2 vss 5f
Xdiv4 vdd vss div2 rst div4 tvn_tspc2
Xdiv8 vdd vss div4 rst div8 tvn_tspc2
Cload_div4 div4 vss 8f

* TSPC stage alone, clocked through two inverters like the divider's driver
Vclk clock_source 0 PULSE(0 {vdd} 0 {0.2/fclk} {0.2/fclk} {0.3/fclk} {1/fclk})
XMshape1n clock_b clock_source vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshape1p clock_b clock_source vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMshape2n clock clock_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMshape2p clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cretime_clock clock vss 8f
Cwire_clock clock vss 5f
Xtspc vdd vss clock rst tspc_q tvn_tspc2
Xtspc_next vdd vss tspc_q rst tspc_q2 tvn_tspc2
Cload_tspc_q tspc_q vss 8f

* Start the latches off their balanced point, which the operating point would otherwise hold.
.ic v(div2_p)={vdd} v(div2_n)={vdd-0.45}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let settle_s = 4e-9

* latch tails' saturation voltage
save all @m.xdiv2.xmaster.xmtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xdiv2.xslave.xmtail.msky130_fd_pr__nfet_01v8[vdsat]

* Each step runs the CML input at f GHz and the lone TSPC clock at 0.75 f.
foreach f 3.00 3.50 4.00 4.50 5.00 5.25 5.50 5.75 6.00 6.25 6.50 6.75 7.00 7.50 8.00 8.50
  let fin_hz = $f * 1e9
  let fclk_hz = 0.75 * fin_hz
  alterparam fin = $&fin_hz
  alterparam fclk = $&fclk_hz
  reset
  let step = 1/(64*fin_hz)
  let stop = settle_s + 32/fclk_hz
  tran $&step $&stop 0 $&step
  set name = sweep_$f
  wrdata $name v(tank_p) v(tank_n) v(xdiv2.ck_p) v(xdiv2.ck_n) v(div2_p) v(div2_n) v(div2) v(div4) v(clock) v(tspc_q) i(vdd_cml) v(vdd) v(xdiv2.xmaster.tail) v(xdiv2.xslave.tail) @m.xdiv2.xmaster.xmtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xdiv2.xslave.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
  destroy all
end
.endc
.end
