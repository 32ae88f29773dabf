* Oscillator and dividers of the settling run, fitted to the transistor runs of the same corner

* theta is the oscillator phase in cycles against an ideal 32 x 125 MHz, so the node stays small and
* accurate; the tank phase is f_target*time + theta. A pulse pulls theta toward the lock phase by
* alpha times a small error, with sin(4*pi*error) because the tank locks on both zero crossings.
.subckt tvn_osc_fit inj_pulse coarse4 coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0
+ div2_p div2_n div2 clk_log theta vdd vss
+ params: f_target=4e9 f_zero=4e9 coarse_zero=16 fine_zero=32 fine_slope=-0.6e6 coarse_slope=-25e6
+ alpha=0.8 width=40p theta_lock=0 div2_delay=30p div2_cm=1.2 div2_amp=0.3

* codes: each bit's share of its weight, from 0 to vdd
Bcoarse coarse vss V = (v(coarse4)*16 + v(coarse3)*8 + v(coarse2)*4 + v(coarse1)*2 + v(coarse0))/v(vdd)
Bfine fine vss V = (v(fine5)*32 + v(fine4)*16 + v(fine3)*8 + v(fine2)*4 + v(fine1)*2 + v(fine0))/v(vdd)

* phase: free-running offset plus the pull of each injection pulse
Bpulse pulse vss V = max(0, min(1, v(inj_pulse)/v(vdd)))
* The integrator runs in nA per Hz to keep its currents near the circuit's, and is held during the
* operating point, where .ic sets the start phase.
Cphase theta vss 1n
Rphase theta vss 1e18
Bphase vss theta I = 1e-9*u(time)*(f_zero - f_target + fine_slope*(v(fine)-fine_zero) + coarse_slope*(v(coarse)-coarse_zero)
+ - alpha/width*v(pulse)*sin(4*pi*(v(theta)-theta_lock))/(4*pi))

* divided outputs
Bdiv2_p div2_p vss V = div2_cm + div2_amp*sin(pi*(f_target*(time-div2_delay) + v(theta)))
Bdiv2_n div2_n vss V = div2_cm - div2_amp*sin(pi*(f_target*(time-div2_delay) + v(theta)))
Bdiv2 div2 vss V = v(vdd)*(0.5 + 0.5*tanh(8*sin(pi*(f_target*(time-div2_delay) + v(theta)))))
Bclk_log clk_log vss V = v(vdd)*(0.5 + 0.5*tanh(8*sin(pi*(f_target*time + v(theta))/32)))
.ends tvn_osc_fit
