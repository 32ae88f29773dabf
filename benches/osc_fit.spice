* Oscillator and dividers of the loop's settling run, fitted to transistor runs of the same corner

* theta is the oscillator phase in cycles against an ideal 32 x 125 MHz, so the node stays small and
* accurate; the tank phase is f_target*time + theta. Each injection pulse moves theta by the measured
* correction per pulse, c_offset + c_sin*sin(4*pi*phase) + c_cos*cos(4*pi*phase), spread over the pulse,
* where phase is the tank phase at the pulse. The tank locks on both zero crossings, hence 4*pi. The
* terms belong to the first injection segment alone, and a pulse of the second segment adds the
* difference to the curve measured with both (the _boost terms).
.subckt tvn_osc_fit inj_pulse inj_pulse_boost coarse4 coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0
+ div2_p div2_n div2 clk_log theta vdd vss
+ params: f_target=4e9 f_zero=4e9 coarse_zero=16 fine_zero=32 fine_slope=-0.6e6 coarse_slope=-25e6
+ c_offset=0 c_sin=-0.05 c_cos=0 c_offset_boost=0 c_sin_boost=-0.1 c_cos_boost=0 width=40p div2_delay=30p
+ div2_cm=1.2 div2_amp=0.3

* codes: each bit's share of its weight, from 0 to vdd
Bcoarse coarse vss V = (v(coarse4)*16 + v(coarse3)*8 + v(coarse2)*4 + v(coarse1)*2 + v(coarse0))/v(vdd)
Bfine fine vss V = (v(fine5)*32 + v(fine4)*16 + v(fine3)*8 + v(fine2)*4 + v(fine1)*2 + v(fine0))/v(vdd)

* phase: free-running offset plus the correction of each injection pulse
Bpulse pulse vss V = max(0, min(1, v(inj_pulse)/v(vdd)))
Bpulse_boost pulse_boost vss V = max(0, min(1, v(inj_pulse_boost)/v(vdd)))
* The integrator runs in nA per Hz to keep its currents near the circuit's, and is held during the
* operating point, where .ic sets the start phase.
Cphase theta vss 1n
Rphase theta vss 1e18
Bphase vss theta I = 1e-9*u(time)*(f_zero - f_target + fine_slope*(v(fine)-fine_zero) + coarse_slope*(v(coarse)-coarse_zero)
+ + v(pulse)/width*(c_offset + c_sin*sin(4*pi*(f_target*time + v(theta))) + c_cos*cos(4*pi*(f_target*time + v(theta))))
+ + v(pulse_boost)/width*(c_offset_boost - c_offset + (c_sin_boost - c_sin)*sin(4*pi*(f_target*time + v(theta)))
+ + (c_cos_boost - c_cos)*cos(4*pi*(f_target*time + v(theta)))))

* divided outputs
Bdiv2_p div2_p vss V = div2_cm + div2_amp*sin(pi*(f_target*(time-div2_delay) + v(theta)))
Bdiv2_n div2_n vss V = div2_cm - div2_amp*sin(pi*(f_target*(time-div2_delay) + v(theta)))
Bdiv2 div2 vss V = v(vdd)*(0.5 + 0.5*tanh(8*sin(pi*(f_target*(time-div2_delay) + v(theta)))))
Bclk_log clk_log vss V = v(vdd)*(0.5 + 0.5*tanh(8*sin(pi*(f_target*time + v(theta))/32)))
.ends tvn_osc_fit
