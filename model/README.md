# Behavioural models

Each analog block has a real-number SystemVerilog model here, named after the block with the suffix `_model` and with the ports of its SPICE subcircuit in the same order. `tvn_ilcm_model` wires the models as `tvn_ilcm` wires the circuits, and the testbench `tvn_ilcm_model_tb` closes the loop around them with the tracking logic (`tvn_control`, the logic without its SPI register block, with GEARS at their reset values).

## Nets

Clocks, codes and the other digital nets are `logic`. The remaining nets are `real`:

| Net | Carries |
|---|---|
| vdd, vss | supply voltage (V) |
| vbn_core, vbn_cml, vbp | the reference current that the mirrors copy (uA), 25 once the bias is up |
| div2_p, div2_n | CML output voltage (V) |
| tank pairs | the tank, as in the next table |

A tank pair is not a shared node in the models. Both of its wires are one-way: a block reads the tank on its `_n` port and drives its own result on its `_p` port, and an unused input is tied to 0.0. Along the way the quantity changes from capacitance to frequency to phase.

| Block | Reads on `_n` | Drives on `_p` |
|---|---|---|
| tvn_bank_coarse, tvn_bank_fine | nothing | capacitance switched in (fF) |
| tvn_line | capacitance at t10 (`t10_n`) and at t2 (`t2_n`), fF | resonance frequency on `t10_p` (GHz) |
| tvn_core | resonance frequency | the frequency it sustains (GHz), 0 while its tail is off |
| tvn_inj | frequency | tank phase (cycles) |
| tvn_div2cml, tvn_outbuf | tank phase | nothing |

The tank phase steps by 0.5 at every zero crossing of the differential voltage, so it is an integer when tank_p rises through tank_n. The dividers and the output buffer only need these crossings. The injection model keeps the exact phase between them, as a straight line that is re-anchored whenever the frequency changes or a pulse lands.

## Equations

The line turns the bank loads into a frequency,

    f = F_MID / sqrt(1 + dC / C_TANK),    dC = (C_t10 - C_t10,mid) + w * (C_t2 - C_t2,mid)

where the mid loads are those of coarse 16 and fine 32. Each bank bit switches in its own number of units (COARSE_BIT0_UNITS to COARSE_BIT4_UNITS, FINE_BIT0_UNITS to FINE_BIT5_UNITS), so a bit at the wrong weight moves the model's codes as it moves the circuit's. As drawn they are 2, 4, 8, 16 and 32 coarse and 1 to 32 fine, which are the defaults. C_TANK = F_MID * C_unit / coarse step and w = 2 / fine codes per coarse code, because a coarse code is two units. UNIT_FF only scales units into femtofarads, and no frequency depends on it.

The core sustains that frequency once its tail is biased, moved by the supply at PUSHING_MHZ_PER_V away from 1.8 V, so a supply step can push a locked loop out of its lock range. The model's 1.8 V stands for the corner's own supply, at which every figure of the model bench is measured.

Each injection pulse shorts the tank, which pulls it towards a zero crossing of either polarity. The model moves the phase by the correction curve that the inj and loop benches measure on transistors, taken at the arrival phase a (the tank phase at the pulse centre, modulo a half cycle):

    step = c0 + c1 * sin(4 pi a) + c2 * cos(4 pi a)    (cycles, positive moves the edges earlier)

With the reference below the tank a pulse must take back the drift with the curve's most negative step, so the lock range is (sqrt(c1^2 + c2^2) - c0) * f_ref on that side and (sqrt(c1^2 + c2^2) + c0) * f_ref on the other. The defaults (CORR_OFFSET 0.0331, CORR_SINE -0.0433, CORR_COSINE -0.0353 cycles) are segment A's curve from a hand run of the loop bench's fit and curve runs at tt (schematic), which gives 2.85 MHz below and 11.12 MHz above at 125 MHz. The inj and model benches print the range at the measured free-running frequency over 32 in place of f_ref, which moves it by less than 0.4% at its edge. A pulse leaves the tank running fast for 3 to 6 ns while its swing recovers, so every curve reads a pulse's step from the tank's crossings in the 2 ns before the next reference edge. The earlier window, 0.3 to 2.3 ns after the pulse, read the step 1 to 3 degrees short and put the low side at 3.2 MHz, where a transistor lock run slips. Segment B is not modelled, because GEARS0 acquire_boost is clear at reset and no model run sets it.

The delays are fixed numbers:

| Block | Delay | Parameter | Default |
|---|---|---|---|
| tvn_refbuf | ref_in to ref_buf | BUFFER_PS | 80 ps |
| tvn_refbuf | ref_buf to pulse start, and pulse width | PULSE_DELAY_PS, PULSE_WIDTH_PS | 360 ps, 45 ps |
| tvn_samptrim | ref_buf to samp_clk | TRIM_PS + TRIM_COARSE_PS * trim[7:6] + TRIM_FINE_PS * trim[5:0] | 60 + 62.5 * trim[7:6] + 1.5 * trim[5:0] ps |
| tvn_bbpd | samp_clk to early | DECIDE_PS | 500 ps |
| tvn_div2cml | rising tank crossing to div2_p/div2_n, then to div2 | DIV2_PS, CONVERTER_PS | 35 ps, 60 ps |
| tvn_tspc2 | clk to q | TSPC_PS | 70 ps |
| tvn_retime | retimed div2 edge to rst and phase | RETIME_PS | 80 ps |
| tvn_outbuf | rising tank crossing to clk_out | OUTBUF_PS | 40 ps |

With these defaults the pulse centre lies 40.5 ps after the latest sample edge (trim all ones). The retimer keeps the divider chain's count itself, as the circuit's hold latches give it to the capture, so a TSPC ripple longer than a div2 cycle does not corrupt the phase.

## Defaults and the model bench

The defaults are the figures that the logic bench (`tb/tvn_logic_bench.sv`) runs on, and they stay fixed so that its cases keep their results. The delays are the plan's figures. The frequency defaults (3.944 GHz at coarse 16 and fine 32, a coarse step of 23.74 MHz there and 43.9 fine codes to a coarse code, binary bits) come from the osc bench at tt on the schematic of an earlier revision, and the pushing (-1.84 MHz per 10 mV) from the osc bench at tt, coarse 16 and fine 32. The correction defaults are the loop bench's curve named above. Every default is a parameter of `tvn_ilcm_model` and of the logic bench, and can be set at build time.

The model bench (`benches/model.py`) measures every one of them on the schematic at the corner that signoff gives, builds the logic bench in its run folder with them as Verilator -G overrides, and runs the cold-start, harmonic and reference-loss cases. Each run that reads a free-running frequency first waits five of the corner's slowest settling time constants (4.9 ns at tt, 7.1 ns at ss_hot and 4.5 ns at ff_cold, bank plates and divider clock bias).

| Parameters | Block run |
|---|---|
| F_MID_GHZ, COARSE_STEP_MHZ, FINE_PER_COARSE, the eleven bit weights | `osc.spice` at coarse 16 and fine 32, and with each bank bit flipped from there (12 runs, 10 ps step with the trapezoidal correction) |
| PUSHING_MHZ_PER_V | `osc.spice` at coarse 16 and fine 32 with the supply 10 mV low |
| CORR_OFFSET, CORR_SINE, CORR_COSINE | `inj.spice` through the inj bench's free run and curve run with segment B's boost low, seven pulses with the reference 30 MHz above the tank, each step read in the 2 ns before the next reference edge |
| BUFFER_PS, PULSE_DELAY_PS, PULSE_WIDTH_PS | the same curve run (reference source edge to ref_buf, ref_buf to the pulse centre, width at half swing) |
| TRIM_PS, TRIM_COARSE_PS, TRIM_FINE_PS | `model_trim.spice`, both fine ends of every coarse trim code, fitted by least squares |
| DECIDE_PS | `model_trim.spice`, the detector's slowest decision on 2 mV, as the trim bench reads it |
| DIV2_PS, CONVERTER_PS, TSPC_PS, RETIME_PS, OUTBUF_PS | `model_divider.spice`, the divider chain, retimer and output buffer on a tank driven at 4 GHz with the middle code's swing and common mode |

Each bit's run gives its load as a share x of the tank through f = F_MID / sqrt(1 + x). The unit is then set so that the coarse bank holds 62 units and the fine bank 63, which fixes the coarse step and the fine codes per coarse code, and the model gives back all twelve frequencies exactly. A bit that was drawn at half its weight reads about half its units. The law still leaves a shape error away from the middle code. Against the osc bench's code table at tt (clean-clone sign-off run of revision 15b9de5, schematic), the model bench's tt figures are within 4.7 MHz at every code once the common 6.4 MHz offset is taken out, the largest at coarse 10 to 15 with fine 0. That offset is the osc bench's own, which reads each code 2.5 ns after its kick, before the bank plates settle. The smallest bit (a fine step of 0.3 to 0.8 MHz) is read within about 0.2 units, because the windows are 1.5 ns long.

The sample trim's law is linear, and the coarse trim steps of the circuit are not even, so the fit misses some codes by 19 to 47 ps (trim_misfit_ps). The detector's decision time is taken on 2 mV of input, the trim bench's worst case. The bias start-up (BIAS_START_PS, 500 ns) is not measured, because every case enables the logic long after it, and the tail and CML thresholds and levels only decide on and off.

Figures of the model bench in the clean-clone sign-off run of revision c68fe06 (model on schematic block runs):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model.coldstart_us (at most 20) | 13.05 | 13.09 | 10.73 |
| model.harmonic_flag_us (at most 2.5) | 1.29 | 1.29 | 1.29 |
| model.refloss_flag_us (at most 2.5) | 0.139 | 0.154 | 0.137 |
| f_mid_ghz | 3.8967 | 3.7568 | 3.9834 |
| coarse_step_mhz / fine_per_coarse | 21.86 / 30.26 | 23.63 / 28.69 | 19.41 / 36.21 |
| coarse bits 0 to 4 (units) | 1.98, 4.00, 8.04, 16.12, 31.86 | 1.96, 4.01, 8.08, 16.26, 31.69 | 1.92, 3.99, 7.99, 16.03, 32.07 |
| fine bits 0 to 5 (units) | 1.11, 2.07, 3.97, 8.19, 16.53, 31.13 | 0.98, 2.00, 4.07, 8.14, 16.45, 31.36 | 0.79, 2.02, 4.35, 7.93, 15.83, 32.08 |
| pushing_mhz_per_10mv | -1.82 | -1.26 | -2.11 |
| corr_offset / corr_sine / corr_cosine (cycles) | 0.0274 / -0.0436 / -0.0285 | 0.0140 / -0.0289 / -0.0159 | 0.0391 / -0.0528 / -0.0397 |
| lock_low_mhz / lock_high_mhz (segment A, 125 MHz) | 3.08 / 9.94 | 2.38 / 5.88 | 3.36 / 13.15 |
| buffer_ps / pulse_delay_ps / pulse_width_ps | 121.5 / 805.1 / 49.0 | 153.4 / 1150.7 / 56.0 | 97.8 / 575.1 / 42.0 |
| trim_ps / trim_coarse_ps / trim_fine_ps (trim_misfit_ps) | 272 / 98.8 / 2.54 (29) | 370 / 140.4 / 3.59 (47) | 208 / 70.3 / 1.85 (19) |
| decide_ps | 321 | 418 | 248 |
| div2_ps / converter_ps / tspc_ps / retime_ps / outbuf_ps | 164 / 139 / 127 / 324 / 116 | 175 / 185 / 168 / 427 / 144 | 157 / 100 / 98 / 250 / 90 |
| cpu_s | 389 | 440 | 395 |

## Closed-loop testbench

The testbench first sweeps a spare bank and line pair through every code and takes the zero-error code, the one whose free-running frequency is nearest 32 times the reference (4.000 GHz at 125 MHz). The fine code is kept four codes from either end for this choice. It then runs two loops side by side, warm-started two fine codes above and two below that code. Each loop has its own reference. When the logic first raises inj_en, the next reference edge is moved by less than half an output period, so the first pulse finds the tank 90 degrees from a lock point. After 2000 reference cycles each loop is checked:

| Check | Passes when |
|---|---|
| codes | the coarse code equals the zero-error one and the fine code is within one code of it, from the settling time to the end |
| period | the mean clk_out period over the last 16 reference cycles is within 10 ppm of T_ref/32 |
| phase | the first clk_out rising edge after each reference edge moves by less than 1 ps peak to peak over those cycles |
| locked | the logic is in LOCKED at the end |

The settling time is measured from the first injection pulse. Note that 90 degrees lies exactly halfway between two lock points, so rounding decides which way the first pulse pulls, and Verilator and Icarus can pull opposite ways and lock on different divided edges. The testbench prints its figures as `name = value`, one PASS or FAIL line per check and the count of passed and failed checks last, and it exits non-zero on any failure.

## Phase-step testbench

`tvn_step_tb` holds one `tvn_inj_model` at a fixed frequency and gives it the pulses of the loop bench's fit run after a reference phase step. The first pulse finds the tank at the phase that the transistors held at the last pulse before the step, and each later pulse comes one reference period on, moved by the step. Every parameter is a figure that the loop bench measured at its corner:

| Parameter | Figure |
|---|---|
| CORR_OFFSET, CORR_SINE, CORR_COSINE | correction curve at the fit run's strength (cycles) |
| F_ZERO_GHZ | free-running frequency of the fit run |
| PERIOD_PS, WIDTH_PS | reference period and pulse width of the fit run |
| PHASE_LOCK | transistor phase at the last pulse before the step (cycles, modulo a half) |
| STEP_PS, PULSES | reference step and the pulses after it |

The defaults are placeholders, not figures. The testbench stops with an error on a zero frequency, period, width, step or curve, or a negative phase, and the loop bench sets every parameter. It prints the phase at each pulse, modulo a half cycle, as `lock_phase = 0.006543210` and `step_phase 1 = 0.456789012` and so on. The loop bench builds it with Icarus (`iverilog -P`) into its own folder at each corner, once for a step of 0.05 of an output cycle early and once for the same step late, which takes well under a second each.

## Running

    make -C model            # build into build/model and run
    make -C model build      # build only
    build/model/Vtvn_ilcm_model_tb +trace   # also print every code change and each cycle's phase
    make -C model icarus     # the same testbench in Icarus

The build takes about 20 s and the run about 2 s. Parameters are set with `make -C model VFLAGS=-GF_MID_GHZ=4.05` (a changed VFLAGS needs `make -C model clean` first).
