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

where the mid loads are those of coarse 16 and fine 32. `tvn_ilcm_model` derives C_TANK and w from three figures of the code table that the osc bench writes (osc_codes.csv): the frequency at coarse 16 and fine 32, the coarse step f(16, 0) - f(17, 0), and that step divided by the mean fine step at coarse 16, which is the number of fine codes in a coarse code. Then C_TANK = F_MID * C_unit / coarse step and w = 2 / fine codes per coarse code, because a coarse code is two units.

The core sustains that frequency once its tail is biased, moved by the supply at -1.84 MHz per 10 mV away from 1.8 V (the osc bench's pushing at tt, coarse 16 and fine 32), so a supply step can push a locked loop out of its lock range.

Each injection pulse shorts the tank, which pulls it towards a zero crossing of either polarity. The model moves the phase by the correction curve that the inj and loop benches measure on transistors, taken at the arrival phase a (the tank phase at the pulse centre, modulo a half cycle):

    step = c0 + c1 * sin(4 pi a) + c2 * cos(4 pi a)    (cycles, positive moves the edges earlier)

With the reference below the tank a pulse must take back the drift with the curve's most negative step, so the lock range is (sqrt(c1^2 + c2^2) - c0) * f_ref on that side and (sqrt(c1^2 + c2^2) + c0) * f_ref on the other. The defaults (CORR_OFFSET 0.0289, CORR_SINE -0.0444, CORR_COSINE -0.0312 cycles) are segment A's curve from the loop bench at tt in the clean-clone sign-off run of revision 15b9de5 (schematic), which gives 3.2 MHz below and 10.4 MHz above at 125 MHz. Segment B is not modelled, because GEARS0 acquire_boost is clear at reset and no model run sets it.

The delays are fixed numbers:

| Block | Delay | Default |
|---|---|---|
| tvn_refbuf | ref_in to ref_buf | 80 ps |
| tvn_refbuf | ref_buf to pulse start, and pulse width | 360 ps, 45 ps |
| tvn_samptrim | ref_buf to samp_clk | 60 + 62.5 * trim[7:6] + 1.5 * trim[5:0] ps |
| tvn_bbpd | samp_clk to early | 500 ps |
| tvn_div2cml | tank crossing to div2_p/div2_n, then to div2 | 35 ps, 60 ps |
| tvn_tspc2 | clk to q | 70 ps |
| tvn_retime | div2 to rst and phase | 80 ps |
| tvn_outbuf | tank crossing to clk_out | 40 ps |

With these, the pulse centre lies 40.5 ps after the latest sample edge (trim all ones). The delays are still the plan's figures. The frequency defaults (3.944 GHz at coarse 16 and fine 32, a coarse step of 23.74 MHz there and 43.9 fine codes to a coarse code) come from the osc bench at tt on the schematic, and the law above then matches that bench within 5 MHz at every code it sweeps. Every default is a parameter that can be set at build time.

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

The defaults are placeholders, not figures. The testbench stops with an error on a zero frequency, period, width, step or curve, or a negative phase, and the loop bench sets every parameter. It prints the phase at each pulse, modulo a half cycle, as `lock_phase = 0.006543210` and `step_phase 1 = 0.456789012` and so on. The loop bench builds it with Icarus (`iverilog -P`) into its own folder at each corner, which takes well under a second.

## Running

    make -C model            # build into build/model and run
    make -C model build      # build only
    build/model/Vtvn_ilcm_model_tb +trace   # also print every code change and each cycle's phase
    make -C model icarus     # the same testbench in Icarus

The build takes about 20 s and the run about 2 s. Parameters are set with `make -C model VFLAGS=-GF_MID_GHZ=4.05` (a changed VFLAGS needs `make -C model clean` first).
