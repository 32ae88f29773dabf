Turvane injection switch at the tank's common mode

.param tank_cm=0.6

Vdd vdd 0 {vdd}
Vss vss 0 0

* Both tank sides sit at the common mode, 10 mV apart, and the gate is swept.
Vtank_p tank_p vss {tank_cm+5m}
Vtank_n tank_n vss {tank_cm-5m}
Vgate inj_pulse vss {vdd}
Xinj tank_p tank_n inj_pulse inj_pulse vss tvn_inj

.dc Vgate 0 {vdd} 5m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt i(vtank_p)
quit
.endc
.end
