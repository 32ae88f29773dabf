Design failures
===============

Each entry is a design attempt that did not work, with its cause and the fix. Entries are kept when
the fix lands, because three recorded attempts are what let a row be declared out of reach.

Whole transistor loop too slow for CI
-------------------------------------

The first loop bench simulated the whole transistor deck for 1.2 us. A 10 ns stretch took 139 s of CPU
with reltol 1e-4 and 41 s with the default 1e-3 (3,193 equations, about 400 MOS devices, 5 ps steps),
so 1.2 us would take 80 minutes or more a corner against the 25 allowed. Cause: every block switches at
4 GHz or 2 GHz, so the step stays near 5 ps everywhere. Fix: the loop bench uses the two-run form of the
sign-off rules (a settling run with the oscillator and dividers fitted to transistor runs, then twelve
reference cycles of the whole transistor deck started in lock).

One switch a bank unit dominated the oscillator runs
----------------------------------------------------

With every one of the 125 bank units as its own instance, a 1 ns oscillator run took 15 s, against 1.8 s
with one instance a bit. Fix: each binary group is simulated as one MIM pair and one switch of the
group's summed size, which is what the drawn group's parallel units merge to.

Oscillator preset shorted through the line
------------------------------------------

An initial condition of 0.8 V across the tank drives 235 mA through the shorted line in the operating
point, and the transient stopped with "timestep too small" after 14 ps. Fix: a kick of 0.1 V.

Fitted oscillator did not converge
----------------------------------

The fitted oscillator first integrated its phase as amperes per hertz into 1 F. Its currents were near
1e6 A beside the circuit's milliamperes, and the transient needed 23 to 40 Newton iterations a step.
Fix: nanoamperes per hertz into 1 nF, which gives 3 iterations a step.

Gated decision biased by the alignment dither
---------------------------------------------

In the first settling run the fine code stepped the wrong way from two codes off (39 to 40, then back,
for 1.6 us). The alignment loop acts on every second decision, so its dither between two trim codes has
a period of 4 reference cycles, and the pulse gate's period of 8 always caught the same dither phase.
The gated sample was then always taken at one of the two codes, a bias of about 1.5 ps or 0.8 MHz.
A first fix compared the gated decision with the decision just before it at the same trim, which
removed the bias but then never saw a crossing in the unit testbench (10 of 55 checks failed), because
the fixed phase now fell on the uninformative code. Fix: the trim holds on the edge after a gate so both
samples share a trim, only a gated decision that differs from the one before it counts, and every second
gate holds the alignment for one more decision, so successive gates alternate between the two codes.

Alignment livelock at a trim end
--------------------------------

The first alignment rule flipped the polarity whenever a step landed on an end. With an edge within one
step of the end, the dither touched the end, flipped, and the other polarity pushed straight back. Fix:
flip only when a decision pushes into an end while the trim sits on it, then step away.

CML divider did not divide at ss_hot
------------------------------------

With a 0.5 V tank swing at ss_hot the divider's tail node sat at 0.1 V, its mirror in triode, and the
latch had too little gain. Fix: clock pair from 4 to 8 um, data and latch pairs from 3 to 5 um.

Kit model refused some NMOS sizes
---------------------------------

nfet_01v8 at L = 0.15 um and widths of about 5.5 to 7 um in several fingers stopped ff_cold runs with
"u0 not positive" (W = 6, nf = 3 failed even at tt). Fix: W = 5 and W = 8.

Output buffer stopped toggling above 4 GHz
------------------------------------------

The first output buffer had cross-coupled keepers on its first stage, which latched, so clk_out ran at a
quarter to a tenth of the tank frequency. Fix: keepers only on the second stage, weak (0.42/0.84 um), and
wider stages. Its amplitude-to-phase conversion then fell from -47 to between -25 and -37 ps/V.

Retimer read a stale count at ss_hot
------------------------------------

At ss_hot and 4.7 GHz the ripple to div16 took 437 ps, longer than a 425 ps div2 cycle, so a latch on div2
held an old div16 in 2 of 15 captures. Fix: div8 and div16 are latched on their own stage clocks, the
TSPC falling output is faster (214 to 155 ps), and the capture clock is delayed by two inverters.

Sample trim with varactors on the trim bits
-------------------------------------------

PMOS varactors with source and drain on the trim bits had an off capacitance about as large as the
switched part, so the trim's own delay was 455 ps at tt. Fix: switched capacitors behind series switches.

Floating trim switch nodes
--------------------------

A trim bit that turned off while its node was high forward-biased the switch junction, so the next edge
came up to 11 ps late, and large code changes pushed charge onto the delay node and made a false sample
edge. Fix: a tie from each switch node back to its delay node, with switch and tie on the rail that the
node rests at while ref_buf is low. The logic now also moves the trim on the falling reference edge.

Trim steps uneven and corner-sensitive
--------------------------------------

A fixed-size tie on every bit gave carry steps of about 3 LSB (fixed by scaling switches and ties with the
bit). Fine units of 1 um square MIMs moved by +30/-25% at the cap corners, so the fine step ran from 1.36 ps
at ff_cold to 4.9 ps at ss_hot (fixed with PMOS gate-capacitor units, a spread of 1.8). With both coarse
bits on separate nodes each bit's step depended on the other (fixed by putting both on one node). At
ff_cold the fine span of 57 ps fell short of the 80 to 94 ps coarse step, leaving gaps (fixed with a weaker
input stage and rebalanced coarse capacitors; the bench now prints overlap_min_ps).

Detector latch and offset
-------------------------

A hold latch on the StrongARM outputs coupled back and held early at one value with 3 mV in (fixed with
output inverters and a NOR latch). An input pair of 4/0.15 um reached 27 mV offset in one of five
mismatch seeds (6/0.3 um gives 11.6 mV at worst).

Core tail in triode at rest
---------------------------

With standard-threshold PMOS in the cross-coupled pair the tail node sat at 0.02 V and the core drew
0.46 mA at rest. Fix: low-threshold PMOS pair.

Bank plates drifted
-------------------

MOS pull-ups on the bank plates rectified the swing, so off plates crept up for more than 10 ns and the
frequency drifted. Fix: poly resistors to the inverted bit, one pair a bit (one pair a unit made the
oscillator runs eight times slower).

Tail current moved with the swing
---------------------------------

The tail's ripple was rectified by the bias diode and moved the current for nanoseconds. Fix: an RC
filter on the tail gate.

Band too high
-------------

The middle code first ran at 4.79 GHz. Fix: a fixed 300 fF MIM at the tank.

Merged bank capacitors lost area
--------------------------------

Merging a bit's units into one square MIM pair loses the kit's edge allowance of every unit but one,
so bit 5 of the fine bank came out 8% small a unit and the 31 to 32 step was 2.0 fF against 7.0 fF.
Fix: every unit keeps its own MIM pair, and only the switches of a bit, which share their plates,
are merged into one device.

Second line mode near the third harmonic (open)
-----------------------------------------------

With the fine bank near full code, the line model's second mode falls to about 12.8 GHz. At coarse
codes 1 to 3 the third harmonic of the oscillation (about 13 GHz) crosses it and pulls the frequency,
so the fine steps there bend. At tt the largest fine step is 1.85 MHz (fine_to_coarse 0.059 against
0.05). At ff_cold one step goes backwards (-0.89 MHz) and one is 3.6 MHz. Moving the band down breaks
range_high at ss_hot. A smaller fine-bank capacitance at t2, or a tap nearer the short, is the next
attempt. This is the first recorded attempt on these rows.

Injection pulse lost in its driver
----------------------------------

The first pulse generator formed the pulse at a small NOR and amplified it through inverters whose
40 to 50 ps edges were as long as the pulse, so inj_pulse never rose above 0.2 V. Fix: only edges
travel through the buffers, and the pulse is formed at the output NOR from two steps.

Sample edge after the pulse at the trim's top
---------------------------------------------

The final sample trim (delay at its top 729, 1022 and 534 ps at tt, ss_hot and ff_cold) put the
704 ps pulse centre 25 to 33 ps before the sample edge. Fix: larger delay loads in the reference
buffer (26 to 32 fF), for margins of 62, 93 and 40 ps in the reference buffer's own runs. The loop
bench measures the margin at every corner.

Lock range not met (open)
-------------------------

Injection pairs of 8 to 128 um a side, driven by ideal 45 ps pulses, pulled the phase by -0.07 to
0 cycles a pulse and almost only advanced it. The tank's common mode is about 1.13 V at tt, so with
the gate at 1.8 V the pair barely conducts near the zero crossing, and the tank carries about 35 mA
there. The inj bench found no lock at the free-running frequency at coarse 16, fine 32, so its lock
range reads 0. The loop's own fit run locks at the zero-error code. The next attempt is a lower tank
common mode or a complementary injection leg. This is the first recorded attempt on this row.

Bias resistor in weak inversion
-------------------------------

The first constant-gm resistor (xhigh_po, from a square-law estimate) gave 1.4 uA. Fix:
res_high_po_0p69 with l = 6.9.

Loop bench past its time limit under load
-----------------------------------------

With a transistor run placed by a pre-run, the loop bench took more than 45 minutes at tt while the
other benches of the sign-off run shared the machine, and was stopped. Fix: one transistor run from the
settled codes (the first pulse lands where the start-up leaves it and the last ten of twelve cycles are
checked), a 1.3 us settling run, and a 90 minute limit on the bench.

Spurious pulse at power-up
--------------------------

The pulse gate's flop in the reference buffer has no reset, so with the reference starting low it
could fire a pulse on the first reference edge before the logic enabled injection. That pulse locked
the fitted oscillator's phase and defeated the 90 degree start. Fix in the bench: the reference source
starts high, so the flop samples the logic's reset state first. The flop itself is unchanged.

Loop not locked at ff_cold (open)
---------------------------------

At ff_cold the settling run aligned the trim (dithering between 242 and 243 from 300 ns) but never
stepped the fine code from two codes off in 1.3 us, so its phase moved 1.8 ps in the last 16 cycles.
The fitted pull there is 1.54 of a small error a pulse, so each pulse overshoots, and the fine step of
the trim is 1 to 2.9 ps against a gated drift of about 1.7 ps. The cause is not found yet. This is the
first recorded attempt on lock_corners.

Fit run read a drifting phase as a lock
---------------------------------------

The first loop fit took the mean tank phase of the last three pulses as the lock phase and fitted a pull
of 1.32 a pulse at tt, and the settling runs built on it locked at tt and ss_hot. The tank phase at
successive pulses (44, 1, -37, -72, -104, -132, -157, -180 and -200 degrees) was in fact still moving,
by steps shrinking by 0.90 a pulse, and a whole transistor run started from the settled codes showed
the same creep (14 ps falling to 5 ps a cycle after 12 cycles, 32 output cycles in each). Fix in the
bench: the fit needs the last four pulses within 0.02 cycles of one phase, or it reports fit_locked = 0
and locked = 0 and stops. The creep looks like a free-running frequency that settles with a time
constant near 80 ns after start-up (the tail gate's RC filter is one candidate) rather than a lock,
and the inj bench, whose runs are 26 reference cycles, also finds no lock. Next attempt: let the
oscillator settle before the reference starts, or preset the slow nodes, and run the fit longer.
This is the first recorded attempt on lock_typical.

Oscillator frequency settles slowly after start-up (open)
---------------------------------------------------------

A 300 ns free-running run of the loop's fit deck at the tt zero-error code (coarse 14, fine 28, injection
held off; schematic, run by hand, not part of CI) moved
from 3.9827 GHz in the first 20 ns to 3.9994 GHz at 180 ns and 4.0007 GHz at 260 ns, with the
differential swing falling from 1.33 to 1.23 V: a time constant near 80 to 100 ns, which matches the
creep seen in the fit and transistor runs. The osc bench measures 2.5 ns after its kick, so its absolute
frequencies read up to about 18 MHz low (the range rows keep their margin; the steps are differences
between codes and move less). The injection did not capture the 7 to 15 MHz offset of the fit run's
first 80 ns, so its pull is also below that. Next attempt: find the slow node (the tail gate filter is
the first suspect), shorten its time constant or preset it, and let the benches settle before they
measure.

Injection switch with no overdrive (fixed)
------------------------------------------

The first core had its current source at the bottom, so the tank's common mode sat at 1.06 to 1.18 V
and the injection switch, its source riding there with its body at vss, never turned on (DR-10). Fix:
the current source moved to the top as a PMOS tail, mirrored 100:3 from the bias; the NMOS pair became
low-threshold (W = 100, L = 0.3) with its sources on vss; the switch became two low-threshold halves of
24 um. In hand runs of the core (schematic) the common mode is 0.51 to 0.62 V over the three corners
and the two crossings, and the switch measures 16 to 47 ohm at that level. In a hand run of the loop
bench at tt (schematic) the fit run's tank phase at successive pulses went 0.259, 0.376, 0.477, 0.004,
0.011, 0.013 and then held at 0.014 cycles. This is the second recorded attempt on lock_range; the
bench's figures are in the README.

Bias stuck at zero current at ss, 1.71 V, -40 C (fixed)
-------------------------------------------------------

The constant-gm reference with a standard PMOS diode had no headroom there and stayed in its
zero-current state (DR-20). A first replacement, the same loop on low-threshold devices, started
everywhere but ran from 17 to 42 uA over the corners and crossings, which pushed the core to 3.9 mA and
its common mode to 0.67 V at ff, 1.71 V, 125 C. Fix: a VGS-over-R reference on low-threshold devices,
whose VGS and resistor move together, with a start-up that copies the loop's own current against a weak
pull-down and so lets go on current. The bias bench holds its current and start-up at every corner and
at -40 and 125 C with 1.71 and 1.89 V.

Pulse too wide once it swung fully (fixed at the corners)
---------------------------------------------------------

The single-PMOS final stage gave a full-swing gate pulse, but the pulse formed at the NAND that drove
its 115 fF of gate came out 58 to 71 ps wide at half swing at the corners and 106 ps at ss, 1.71 V,
-40 C (first pass). A second pass tried a two-stage taper from a low-load NAND, and a width set by a
resistor and a MIM capacitor; the first lost the pulse in the taper and the second could not
compensate, because the resistor and capacitor corners move with the transistor corners here. Fix:
the pulse now ends on a separate fast NMOS driven by the late step, while the NAND drives only the
output PMOS, and the late step is squared by two inverters. Hand runs (schematic) gave 49.8, 56.4 and
43.0 ps at tt, ss_hot and ff_cold and 67.9 ps at the ss cold crossing, with the gate peak at 96% of vdd
or more everywhere. Three nodes of the driver still reach 1.955 to 1.958 V at ff_cold against 1.95 V.

Frequency still creeping through the divider and bank bias (fixed)
------------------------------------------------------------------

With the tail filter at 3 ns the oscillator still drifted 0.10 to 0.23 MHz between two late windows
in hand runs at tt, ss_hot and the ss cold crossing. A node dump showed the divider's clock bias (a
50 kohm and 98 fF network) and the bank plates' follower bias still moving. Fix: 7 kohm clock bias
resistors from a stiffer divider without its capacitor, and a bank bleed of 1 uA a unit instead of
0.3 uA.

Fine sweep at coarse 1 pulled by the line's second mode (open)
--------------------------------------------------------------

With the new core and banks the pulling near the line's second mode grew. The mode is set mainly by the
fine bank's capacitance against the 0.3 nH between tap 2 and the short, about 12 to 14 GHz, and crosses
the third harmonic of the oscillation inside the fine range at coarse 1. In hand runs (schematic) at
ff_cold the frequency at coarse 1 rose by 26 MHz from fine 44 to fine 62, so the fine span there turned
negative, and at tt the largest fine step reached 3 MHz. Removing the core's 95 fF of centring
capacitance raised the band by about 4% and moved the crossing to fine 40 to 56 without curing it
(span 0.53 of a coarse step at ff_cold). The new core switches harder than the first one, and the
corrected switch model (one kit device with m set to the unit count, which keeps the fixed body
resistors per device) raises the off-state Q of the fine bank, so the resonance near tap 2 is less
damped than before. This is the second recorded attempt on fine_to_coarse, fine_step_min and
fine_step_max, and the first on fine_span. Damping the tap-2 resonance, or keeping it below the third
harmonic with a fixed capacitance there, is the next attempt.

Kit resistors dominate the oscillator runs
------------------------------------------

Profiling a 4 ns oscillator run at tt (822 time points) gave 6.2 s, of which 4.1 s went to the 41 kit
poly resistors: their model evaluates a voltage coefficient in an expression at every iteration. With
plain resistors in their place the same run took 2.2 s. The banks hold 33 of them. They stay, because
the kit's resistors are the ones to use, so the osc bench costs about half an hour of CPU a corner.

Settling run one code off with a sawtooth over 1 ps (open)
----------------------------------------------------------

In the sign-off run of this revision at tt (schematic) the settling run tracked from fine 43 to fine 42
in 514 ns and held there, one code from the zero-error code 41, with the trim dithering between 128
and 129. At fine 42 the free-running error is 0.52 MHz, so the free cycle after each skipped pulse
moves the phase by 1.04 ps and the following pulses pull it back: a sawtooth of 1.07 ps peak to peak
over the 16 judged cycles, against 1 ps. The detector sees a drift only when it moves the edge past
the other code of the trim's dither, that is by more than half a trim fine step (about 1.1 ps here),
so the loop cannot tell 0.52 MHz from zero. A hand run of the same bench earlier the same day, with the
bank bleed at 0.3 uA a unit, settled on a code 0.22 MHz off and met every condition (locked = 1,
0.45 ps). This is the second recorded attempt on lock_typical. A finer trim step near the lock, or the
track gear with its rare skips once lock detection exists, are the next attempts.

Transistor run landed off the lock phase (open)
-----------------------------------------------

The transistor run predicts the tank's phase at its first pulse from the fit run, assuming both decks
start the tank alike. They do not: in the whole deck the codes come from the logic, which holds its
reset codes (coarse 16, fine 32) until its warm start loads the settled codes some 50 ns into the run,
so the tank runs at another frequency for that time. In the sign-off run at tt the first pulse landed
66 degrees from the lock phase and the last ten cycles were still pulling in (43 degrees of spread),
while a hand run earlier had landed within 20 degrees by chance. At ff_cold it landed 25 degrees off and
then held within 1.5 degrees, but the skipped pulse's drift showed no correction of the expected sign. At
ss_hot the whole deck counted only 27 to 28 clk_out cycles a reference cycle, so its oscillator was far
from the settled code's frequency; the cause is not read out yet. Next attempt: a short first run of the
whole deck up to its first enabled pulse, from which the reference is moved, as the first loop did.

Tracking did not step at ss_hot and ff_cold (open)
--------------------------------------------------

In the sign-off run of this revision the fit runs locked at all three corners, but at ss_hot and ff_cold
the settling run kept its start code, two fine codes off (1.35 and 0.69 MHz), for the whole 1.3 us,
with the phase moving 2.70 and 1.34 ps peak to peak over the last 16 cycles. The free cycle's drift
there (2.7 and 1.4 ps) is larger than half a trim fine step, so the detector should see it, and the
logic's testbench tracks such offsets with its own detector model. The cause is not found yet: the
next step is to read the gated decisions and the trim against the divided edge in the settling run's
change dump. This is the second recorded attempt on lock_corners.

Sign-off run near the CI limit
------------------------------

The clean-clone run of .ci/run for this revision took about 95 minutes on 8 cores, of which the sign-off
run took 87. The loop bench alone used 3,249 to 5,130 s of CPU a corner (the whole-deck transistor run
1,172 to 2,902 s of it), and the osc bench about half an hour a corner, most of it in the kit resistors'
model. This is inside CI's 120 minutes on this machine but not on a 2-core one. Cheaper decks (fewer
resistor instances in the banks, a shorter settling run once tracking settles sooner) are the next step.

CI past its time-outs
---------------------

The sign-off run of the previous revision stopped at 90 minutes in CI, with the osc bench unfinished at
ff_cold after 30 minutes, the inj bench at tt after 30 and the loop bench at ff_cold after 90. A clean
clone had passed here in 95 minutes, about 330 CPU-minutes in all. Cause: the kit models
res_xhigh_po's voltage coefficient with a behavioural source in every instance, and the 41 of them in an
oscillator deck (33 in the banks' plate bias) took 4.7 of the 7.4 CPU-seconds of a 4 ns osc run at tt.
Each osc code was also its own ngspice process, which parsed the kit's models again (1.0 s a code), and
the whole transistor deck spent a fifth of its time factoring with the sparse solver. Fix: every
resistor is res_high_po at the same resistance at tt and 25 C (the banks' plate bias went from about
110 to 60 kOhm a unit to keep the plates' parasitic down), one ngspice process walks a run of osc codes,
and the loop decks use KLU. A 10 ps step was tried for the osc runs and rejected: it moved the fine steps
near the top fine codes by up to 0.3 MHz, because the trapezoidal lag of the third harmonic, which the
line's second mode meets, is four times larger there. Stepping the fine code inside one long run was
also rejected: the plates of the switched units settle for several nanoseconds, which gave errors of up
to 13 MHz at the major carries.

Settling run stuck two codes off at ss_hot (open)
-------------------------------------------------

With the repaired landing and bank, the settling run at ss_hot (schematic, hand run of the loop bench)
aligned the trim (dithering between 170 and 171) and never stepped the fine code from two codes off in
1.3 us, so its phase moved 3.0 ps over the last 16 cycles; tt and ff_cold settled to within one code.
A run with the detector's output and sample edge written out shows the cause. The two dither positions
lie 4.0 ps apart at ss_hot, and the extra drift over a skipped pulse at two codes off is about 2.1 ps
at the sample. A gated decision changes only when the drift carries the edge past the detector's
threshold from the dither position on the side it drifts from, and there that position sat 2.0 to
2.1 ps from the threshold, so only about one gate in four gave a decision (one at 262 ns and none at
326, 390 and 454 ns). The acquire gear needs two of one sign in a row. In silicon, noise spreads these
decisions, but the simulation has none. The dead zone is about the trim's fine step over the drift a
code gives in one reference cycle, which is 1.7 to 4 ps against 1 to 1.5 ps here. This is the third
recorded attempt on lock_corners. Next: a trim fine step under the drift of one code at every corner,
or a gate that removes more than one pulse while acquiring, with a quieter gear once the code holds.

Line's second mode moved under the third harmonic
-------------------------------------------------

The fine bank against the 0.3 nH between tap 2 and the short sets the line's second mode. Bare, the bank
swept it from about 19 GHz with every unit off to 12.3 GHz with every unit on (tt, small-signal), and at
coarse 1 the third harmonic (12.9 to 13.1 GHz) crossed it. We first shrank the shared unit to lift the
mode above the harmonic. With 2.6 um plates the mode rose to 13.8 GHz at tt, but even before the band
was re-centred the fine steps at ff_cold averaged 0.20 to 0.25 MHz (0.19 to 0.20 MHz with 2.4 um
plates) against 0.3 MHz for every step, and the fine span at coarse 1 there was still 0.68 of a coarse
step. At ff_cold, where the swing is largest, the harmonic pulls the frequency through the line even 2
to 3 GHz from the mode. A linear capacitor in place of the bank lost the same 18 to 30% of its
small-signal fine step, so the switches are not the cause. A narrower switch in the fine bank alone (1
to 8 um) damped the mode but left the top fine codes at coarse 1 at 0.14 to 0.29 MHz a code at ff_cold,
and dropped the bank's off-state Q at 4 GHz to 2 to 9.

Fix: four fixed MIM plates of 11 um (about 1 pF) across the fine bank hold the mode at 7.4 to 9.7 GHz
over every code and corner, 1.5 GHz or more under the lowest third harmonic. The core's centring
plates went from 95 to 37 fF to put the band back. The plates raise the voltage at tap 2, so a fine
step is about a third larger. In hand runs of the osc bench (schematic) every fine sweep is smooth,
with fine steps of 0.40 to 1.48 MHz, fine_to_coarse at most 0.044 (ss_hot) and fine_span at least 1.68
(ff_cold), and the band's ends keep about 170 MHz of margin. This is the third recorded attempt on
fine_to_coarse, fine_step_min and fine_step_max and the second on fine_span.

Transistor run landed off the lock phase (fixed)
------------------------------------------------

The transistor run predicted the tank's phase at its first enabled pulse from the fit run, but the
whole deck runs on the logic's reset codes (16 and 32) until the warm start loads the settled codes
about 30 ns after the reference starts, so the first pulse landed 66, 38 and 25 degrees off at tt,
ss_hot and ff_cold. Fix: a landing run of the same deck stops 0.4 ns before the first enabled pulse,
whose time the settling run gives, and the tank's phase there sets the reference shift. In a hand run
at tt (schematic) the first pulse landed 7.1 degrees off and the pulses then held within 0.23 degrees.

CMOS copy of the divide-by-2 limited the divider at ss_hot (fixed)
------------------------------------------------------------------

After the change to res_high_po the div bench gave 6.0 GHz at ss_hot (6.5 before), with a ragged
pass pattern from 6.25 GHz up. The CML latches were not the limit, since their differential output
still halved the tank at 8.5 GHz. The first inverter of the CMOS copy (1/2 um) could not swing the
driver at 3.5 GHz, so div2 peaked at 1.12 V at 7 GHz. Its 51 kOhm self-bias resistor rises with
temperature where res_xhigh_po fell, and it settled so slowly that div2's edge still crept 5 to 20 ps
after the bench's 4 ns. Where that edge lay within a few picoseconds of a tank edge (6.25 GHz), the
bench counted one cycle short. The bench also judged the CMOS rails against the peak of its shaped
clock, which falls short of the supply at the top of the sweep. Fix: first inverter 2/4 um,
self-bias resistor 18 kOhm, converter mirror PMOS 4 um so the input pair leaves triode, and the rails
judged against the supply. The div bench (schematic, hand runs) gave 7.0, 8.5 and 8.5 GHz at ss_hot, tt
and ff_cold.

Lock at tt lost to the larger fine step (open)
----------------------------------------------

With the landing run and the plain poly resistors, a hand run of the loop bench at tt (schematic, before
the fixed plates at tap 2) printed locked = 1: the settling run ended one code from the zero-error code
(47 against 48, fine step 0.48 MHz there) with 0.79 ps of phase over the last 16 cycles, and the
transistor run held 32 cycles a reference cycle with its pulses within 0.23 degrees and the right
correction sign. The fixed plates then raised the fine step at the loop's code to 0.80 MHz, so the same
one-code residual (35 against 34) moved the phase 1.94 ps over a skipped pulse, and the settling run
failed its phase condition. Half a fine step of residual, the best the zero-error code can do, is then
0.8 ps at tt and 1.05 ps at ss_hot over one skipped pulse, so the acquire gear alone cannot meet the
1 ps condition at every corner even when tracking reaches that code. This is the third recorded attempt
on lock_typical. Next: the track gear once the code holds (the LOCKED state of the sequence), which
leaves the last cycles without a skipped pulse, and a trim fine step under the drift of one code.

Lock decision read the pulse sawtooth as a frequency error (fixed)
------------------------------------------------------------------

The inj bench judged a lock run's frequency from a least-squares slope through the tank edges. Each
pulse leaves a sawtooth in those edges, which biased the slope by about -0.4% of the offset, so a run
that held lock 12 MHz above the free-running tank at ff_cold read -12.7 ppm against its end-to-end -0.8
ppm, and at 15 MHz a perfect lock would fail the 10 ppm limit. Fix: the period is measured end to end
over whole reference cycles, with a test on a sawtooth of known mean.

Trim fine steps misread at a fixed 20 ps step (fixed)
-----------------------------------------------------

The trim bench ran with a 20 ps maximum step, which put single fine steps up to 0.9 ps off a 5 ps
reference run; the earlier ff_cold fine-step minimum of 0.86 ps was mostly that error (1.12 ps against
the reference). Fix: the step is set by the truncation error (trtol 0.15 under a 200 ps ceiling), within
0.13 ps of the reference, and the deck keeps only the coarse ends and the codes around each fine carry,
where the smallest and largest fine steps fall at every corner.


Tracking stalled one or two codes off (fourth attempt on the lock rows)
-----------------------------------------------------------------------

The acquire gear now removes two pulses in a row at each gate, which doubles the drift that the gated
sample sees, and the logic has its LOCKED state with the track gear. Hand runs of the settling deck
(schematic, 2.6 us from two codes off) then tracked to the zero-error code at tt (34) and ff_cold (27),
entered LOCKED 2.35 us after the reset and held 0.05 ps of phase over the last 16 cycles. At ss_hot the
code reached one code off (34 against 33) but the logic never entered LOCKED. The lock detector's debug
print showed the second window flagged a detector hold: from 0.9 to 1.8 us the trim slid from 164 to 137
with one decision sign, because the oscillator slipped against the reference. The injection there holds
only 1.34 MHz on the low side, and two codes are 2.1 MHz. Next: the two-segment injection switch, both
segments in ACQUIRE, with at least 5 MHz on the smaller side.

In the sign-off run of the final revision of this session, with the coarse bank's plates at 180 kOhm and
ACQUIRE on segment A alone, ss_hot tracked to one code from its new zero-error code (coarse 6, fine 43,
against coarse 8, fine 33 before), entered LOCKED and met every condition (0.17 ps), as did tt and
ff_cold. The hold that blocked LOCKED did not recur there, but its cause (the oscillator slipping at two
codes off where segment A holds only about 1.3 MHz below the free-running tank) is still in the design,
so a start two codes off at another code may show it again.

First lock detector read one window two counts long (fixed)
-----------------------------------------------------------

With the first version of the frequency monitor, a hand run of the settling deck at ff_cold counted 130
and 128 in the two windows after a warm start, so the pair summed to 258 and LOCKED never came. The
warm start asked for a window restart in its first clk_log cycle, while the Gray count's synchronizer
flops still held their reset zero, so the first window started from a count two cycles old. Fix: a
restart waits until the synchronizer carries a real count. Ideal-clock runs of the logic now read 128
and 128.

Transistor run's sign check with pulses skipped in a row (fixed)
----------------------------------------------------------------

With two pulses removed at each gate the transistor run at ff_cold printed a correction sign of 0 while
the phase drifted late over both skipped pulses and came back after them. The check took every skipped
pulse as its own gate, so the second drift step read as a wrong correction. Fix: skipped pulses next to
each other form one gate, whose drift runs from before the first to after the last, with a test.

Oscillator on the extracted banks below the band, with uneven coarse steps (open)
---------------------------------------------------------------------------------

The drawn banks pass DRC, LVS and their Q row, but their extracted netlists hold more capacitance than
the schematics: about 180 fF more between the tank sides at coarse 0 and a fifth less span. Most of it
is the switch's own drain and source metal (2.6 fF between a unit's plates), the plates' metal to the
substrate, the bit plate buses and the two tank buses. A hand run of the osc bench at ss_hot with both
extracted netlists in place of the schematics (the first drawing, with short columns at the top of the
array and all the bias at one end) gave f_max 3.886 GHz (range_high needs 4.08), f_min 3.339 GHz,
fine_step_min 0.249 MHz, fine_step_max 3.03 MHz, fine_to_coarse 0.185 and coarse steps of 10.7 to
35.8 MHz against 19.1 to 33.6 on the schematics. The small bits were the cause of the uneven steps: bit 0
of the coarse bank carried 23 fF a unit on its plates against 7 fF for bit 4, from its long plate
strips and from plate buses that ran to its bias at the far end of the row. Moving the short columns to
the bottom of the array, putting bit 0 whole in the centre column and its bias beside it brought bit 0
down to 14 fF a unit. A coarse sweep at ss_hot on that drawing (hand run) gives coarse 1 at 3.881 GHz and
steps of 13.4 to 31.4 MHz, the largest at the carry into bit 4, where the steps beside it are 15 to 16
MHz. This is the first recorded attempt on range_high, fine_step_min, fine_step_max and fine_to_coarse
with the extracted banks. The oscillator's bench and the loop still simulate the schematics. Next: take
out about a sixth of the tank's capacitance (the core's centring plates and the fixed capacitance at
tap 10) to put the band back, and even out the plate wiring per unit between the bits.

Segment B's pulse taken from segment A's stages
-----------------------------------------------

The first two-segment reference buffer drove segment B's gates from a second gate and output stage on
segment A's edge, late and stop nodes, with the retimed boost as a third series NMOS. In a hand run of
the reference buffer alone (schematic, switch drains held at 0.6 V) the added load cut segment A's
pulse to a peak of 0.72 to 0.76 of vdd at tt, and at ss_hot neither segment pulsed, so the gate_peak
and pulse width rows were missed. Fix: segment B has its own copy of the pulse path from ref_buf on,
every stage from sharp_1 on twice as wide for twice the gates, with its own driver supply. Both pulses
then matched the single-segment pulse (49.8, 56.4 and 42.9 ps at tt, ss_hot and ff_cold, peaks of 0.97
to 1.0 of vdd), with segment B's within 1.5 ps of segment A's.

Lock runs judged before the low side settled (fixed)
----------------------------------------------------

With both segments on at ss_hot, the inj bench's lock run 6.55 MHz below the free-running tank held 32
tank cycles in every reference period, yet read 39 ppm over its last ten periods and was judged
unlocked. The first pulse landed 20 ps from the lock phase, and on the low side the pulses take back
only about a third of an error each (a time constant of 2.8 periods), so the phase was still settling
in the window. Fix: lock runs of 22 reference periods, so the window of ten starts 12 periods in.


Spur read before the lock settled at ss_hot (fixed)
---------------------------------------------------

The first spur bench settled for ten reference periods. At ss_hot segment A alone pulls the phase back
with a time constant of 2.33 periods, so the bench refused the run, and the same waveforms show why the
rule matters: the spur read -51.4, -47.8 and -46.4 dBc after 6, 8 and 10 periods, because the pulses
move the edges most once they arrive at the lock phase. Fix: 14 periods of settling before the window.

Lock range with a two-segment switch (open)
-------------------------------------------

The switch now has two segments. Segment A (two 24 um halves, the size of the previous switch) is on in
both ACQUIRE and LOCKED, and its spur is -45.0, -45.7 and -46.8 dBc at tt, ss_hot and ff_cold. Segment
B (two 48 um halves) joins it in ACQUIRE. With both on, the correction curve's amplitude grew from 18.9,
12.4 and 23.7 degrees a pulse to 41.0, 35.1 and 58.9, and its offset term, which moved the range off
centre, went from 9.3, 4.7 and 13.8 degrees to 4.2, -2.6 and 19.1. The predicted low side is then 12.8, 13.1 and
13.8 MHz. In the inj bench (hand runs, schematic) the lock runs slipped at 0.9 of that and held at half
of it, so inj.lock_range_mhz reads 6.38, 6.55 and 6.91 MHz, with the high side held at 14.1, 10.2 and
24.4 MHz. That clears the 5 MHz that capture needs and misses the 15 MHz row. Segment A alone holds
1.67, 1.34 and 1.71 MHz below the free-running tank (8.8, 5.3 and 11.7 MHz above), as the
single-segment switch did, which covers the half fine step that tracking leaves. This is the third recorded
attempt on lock_range. A wider segment B is not limited by the spur row, but at ff_cold the high side
would then pass a quarter of the reference frequency (31 MHz), and the bench's two shares (0.9 and 0.5)
leave the real low side somewhere between about 6.5 and 11.5 MHz.

Tracking walked past the zero-error code with both injection segments
---------------------------------------------------------------------

With both segments pulsing in ACQUIRE (three times the LOCKED strength), hand runs of the loop bench
(schematic) tracked the wrong way: at tt the fine code walked from 41 through the zero-error code 39 to
34, and at ss_hot from 45 through 43 to 40. The strong pulse held lock across those codes, so the logic
entered LOCKED, and with segment A alone the oscillator then slipped (1,540 and 1,440 ppm over the last
16 cycles). ff_cold tracked to one code from zero. The pull of one pulse at the lock phase was 1.23, 0.89
and 2.02 with both segments, against 0.55, 0.36 and 0.60 with segment A: the gated sample then reads the
tank's recovery from the stronger pulse before it, not only the free-running drift. Fix for now: the
second segment in ACQUIRE is a GEARS0 bit, acquire_boost, clear by default, so ACQUIRE uses segment A as
before. Next: drop segment B for the pulse before each gate, or a smaller segment B, so that capture
gets the wider range without biasing the gated samples.

Lock entry on settled tracking did not clear the DR-4 cases
-----------------------------------------------------------

The logic bench declares LOCKED at 0.9 of the lock range before the acquire gear has centred the
oscillator, and at 1.5 of it on a slipping output. We tried a third entry condition: LOCKED only when the
fine code held still over the latest monitor window or stepped both ways in it. The bench (model, hand
run of `make logic-bench`) gave the same two misses, because in both cases the code had not stepped at
all in that window, so the condition was not what separates them. The change was taken out. Next: read
why the acquire gear makes no step there (the gated decisions at a static phase near the edge of the lock
range), and judge lock on the gated decisions themselves.

Lock declared on a slipping output (fixed)
------------------------------------------

The lock detector judged a window pair by its count of reference edges alone, which cannot see an output
that slips by less than 32 output cycles in a pair. In the logic bench (model, `make logic-bench` before
the fix) a warm start at -1.49 of the lock range entered LOCKED 2.28 us after ACQUIRE and held it while
the output wandered 9.0 ns. A warm start at 0.95 of the range entered LOCKED 3.29 us after ACQUIRE and
dropped it 2.5 us later. There the two pulses that the acquire gear removes let the phase pass the
unstable point of the correction curve, so the output slipped half a cycle at most gates, the trim could
not stay on the moving edge and tracking moved the code only once. In LOCKED the trim then walked to its
end, and the push and a detector hold ended the lock. The output did not slip in LOCKED itself. Fix: the
reference side also sums each cycle's divider error, clipped to one either way, and sends the running
sum across as a Gray code, and a pair passes only if that sum moved by at most one. Both cases now
search again after the ACQUIRE timeout and lock at the zero-error code about 16.1 us after the first
ACQUIRE, and the warm starts still lock 2.27 us after ACQUIRE. A hand run of the loop bench at tt
(schematic) with the new logic printed logic_locked = 1 with LOCKED 2,274.9 ns after the first pulse,
settle_ns = 2,311.1 and locked = 1. Hand runs of the free-error case (model) from 1.01 to 2.0 times the
lock range on either side declared no lock in 33 starts, against 33 of 33 before. Starts from about 0.8
of the range still slip at the acquire gear's gates and lock only after the second search. Next: let the
drift of a slipping window step the code in ACQUIRE, since its sign gives the sign of the frequency
error.

Planted trim fault no longer caught by the odd-period cases (fixed)
-------------------------------------------------------------------

The planted fault same_trim_removed compares each gated decision with a sample taken at another trim,
which biases tracking, and the odd-period offset cases are meant to end off the zero-error code with it.
Since the injection model took the measured correction curve, a run of those five cases alone
(`+first=22 +last=26`, model) ends them all within 1.5 fine steps of zero error with the fault applied,
the worst at fine 17, 0.80 MHz off against 0.85 MHz allowed. On the model revision before the curve the
same run ended two of them off (1.36 and 0.90 MHz). In a run of all 27 cases the fault showed in
offset_minus_2_period_9 (1.36 MHz) before the lock detector took the divider drift and in no case after
it, because the earlier cases now last longer, so the odd-period cases start from other oscillator and
reference phases. The check therefore rests on the phase at which each case starts. No check was
changed. Next: a fault case whose outcome does not hang on the landing phase, for example tracking from
several start phases with every step counted against the drift.

Traces of the offset cases (hand runs of the logic bench with gate prints added in a copy, model) show
why. With the fault the trim moved inside every gate in ACQUIRE (35 of 35 at gate period 8, 31 of 31 at
period 9), and with the real logic inside none whose decision counted. Each toggle then follows the
direction of that move rather than the drift. The moves come in runs of one direction, so the depth-2
window sums to 2 or -2 and steps the code, and each code step shifts the edge by about two trim codes,
which turns the moves around a few gates later. The code walks between fine 17 and 20 (0.80 and -0.90
MHz), or stalls where both samples agree (no toggle in 30 gates of offset_plus_1_period_9). ACQUIRE ends
after 2.27 us, about 15 windows, and the default track gear needs 256 gates for one window, so the case
ends wherever that walk stood at lock entry. Only fine 20 lies outside the 0.85 MHz allowance.

We tried cases with tracking in LOCKED, on a copy of the bench with the fault applied. None of these
caught it repeatably:

* The sample path warming 38 ps over 30 us with the default track gear. The code did not step in LOCKED.
* The track gear at the acquire gear's figures (two removed pulses, depth 2, band 1) for 30 us without
  drift. At period 9 both samples agreed at all but one of 417 gates, so the code stood still, and at
  period 8 it stayed on fine 18 and 19.
* A linear sample path drift over 10 us with that gear. The fault was caught at 3 to 6 ps/us at period 8
  and at 1 to 3 ps/us at period 9, and missed at the other rates from 1 to 8 ps/us.
* A supply ramp, which moves the frequency through the core's pushing. The bench's code table has no
  supply term, so the real logic also failed the step checks (11 to 15 steps against the drift).
* One removed pulse per gate, as the default track gear has, at period 8.

Fix: the cases sample_path_warming and sample_path_warming_period_9 warm the sample path by 40 ps with
a time constant of 10 us, so the drift rate falls from 4 ps/us through the rates at which each period
catches the fault. In hand runs of `make logic-bench` (model) both pass with the real logic. With the
fault applied, sample_path_warming_period_9 took 15 steps away from the two codes around the zero error
alone (`+first=27 +last=28`) and after all other cases, and sample_path_warming 6 and 1. The fault's
command now runs these two cases.

Model bench over its CPU budget
-------------------------------

The first hand run of the model bench at tt (model on schematic block runs) took 559 CPU-seconds against
the 500 allowed. The inj bench's own free run to 70 ns and its 16-pulse curve had taken 440 CPU-seconds
alone in a hand run at tt, because the reference buffer's devices cost about three quarters of every time
point's load. The trim deck with the reference buffer in it took 49 s for 9 reference cycles, and the divider
deck 82 s when it waited five of the oscillator's time constants. Fix: the curve run waits five time
constants plus a 2 ns window and takes six pulses (the first six of a 16-pulse curve at tt gave a lock range
within 0.1 MHz of all 16), the oscillator runs take a 10 ps step with the trapezoidal correction (0.5 MHz
above the 5 ps figure at the middle code at tt), a kit buffer drives the model's trim deck with the buffer
delay read from the curve run, and the divider deck, whose tank is driven at full swing from the start,
waits 8 ns for its own bias nodes. The runs at the three corners then took 361 to 404 CPU-seconds.

Divider deck stopped at a reference edge
----------------------------------------

With the model bench's divider deck's reference at 34.5 tank cycles (8.625 ns), ngspice stopped with
"timestep too small" on the third reference edge, with or without KLU and whatever the first edge's time.
Periods of 8, 8.25 and 8.5 ns ran through. Fix: the period is a whole number of tank cycles (6, so the
captured divider phase moves by three every cycle).

Model retimer read the divider mid-ripple
-----------------------------------------

At ss_hot the measured TSPC delay is 168 ps, so the ripple through three stages (504 ps) outlasts a div2
cycle at 4 GHz. The retimer model captured div4, div8 and div16 at the retimed div2 edge, found div16 still
moving from the edge before, and every count of the band search read low: the search ended at coarse 0 and
the cold starts at 125 and 127.5 MHz went to FAIL (model bench hand run at ss_hot). The circuit holds each
output with a latch on its own stage's clock for this. Fix: the retimer model keeps the chain's count
itself, which is what the hold latches give the capture. The logic bench's case lines with the default
figures did not change.

Cold start at ss_hot lands outside segment A's lock range (fixed)
-----------------------------------------------------------------

With the figures of ss_hot, the model bench's cold starts at 125 and 127.5 MHz do not lock (hand run of
`signoff sim signoff/turvane.toml model --corner ss_hot`, model on schematic block runs). PRESET moves the
fine code by 1.5 fine codes a count (GEARS3 preset_factor at reset, set for a 0.65 MHz fine step), but near
coarse 6 at ss_hot a fine code moves the tank by about 1 MHz, so PRESET lands six codes past the zero-error
code (fine 50 for 44, about 6 MHz low). Segment A holds only 2.5 MHz below the tank at ss_hot, so ACQUIRE
starts unlocked, the gated decisions carry no drift, and the lock detector declares LOCKED on a slipping
output (as in DR-4). With the curve of tt in place of the ss_hot one, the same run locks at coarse 6 and
fine 44 in 8.22 us. The harmonic and reference-loss flags are unaffected (1.29 and 0.154 us), but their
relocks land five to seven codes off. Next: a PRESET factor from the measured fine step, a second PRESET
window, or segment B in ACQUIRE once its bias on the gated samples is removed.

Once the lock detector read the divider drift, the same hand run no longer declared LOCKED on the
slipping output, and the miss became a FAIL. The cold starts at 125 and 127.5 MHz timed out in ACQUIRE
twice and ended in FAIL (states SPASPAF, counted as 1000 us), while the one at 122.5 MHz still locked in
8.40 us. The harmonic and reference-loss flags still came in 1.29 and 0.154 us, but none of those five
cases relocked, ending at coarse 6 and fine 50 to 53, 6.0 to 9.1 MHz slow. The cause is the same single
move on a factor set for another fine step.

Fix: PRESET measures its own factor. It counts at fine 32, moves by preset_factor and counts again,
and the fine codes moved over the change in count give the factor for the next move. It repeats the
count and move until a count is within one or a move is within one fine code, with three moves at most,
so a wrong factor cannot keep it counting. The factor is divided out one bit a clk_log cycle, so the
decision path still holds only the one multiply it had. At 125 MHz and ss_hot the counts read 13, -8 and
-1 and the measured factor is 15 sixteenths against 24, so PRESET leaves fine 44 (logic bench built with
the figures of that run, model). The model bench then met its three rows at every corner (hand runs of
`signoff sim signoff/turvane.toml model`, model on schematic block runs):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - model.coldstart_us
     - 13.05
     - 13.09
     - 10.73
   * - model.harmonic_flag_us
     - 1.29
     - 1.29
     - 1.29
   * - model.refloss_flag_us
     - 0.139
     - 0.154
     - 0.137
   * - model.cpu_s
     - 348
     - 263
     - 376

Every cold start now locks within 0.55 MHz of the zero error, and every harmonic and loss case relocks.
The price is one or two more counts of about 2.3 us each where the first move misses. The cold start at
tt takes 13.05 us, against 8.37 us in the model bench's hand run before the change, and the out-of-range
cases of the logic bench reach FAIL in 14.3 and 18.0 us, against 10.2 and 12.8 us (`make logic-bench`
hand runs after and before the change, model). The logic testbench holds PRESET to one code at a fine
step of 1.107 MHz and to one count at 0.39 MHz, and to four counts with a fine bank that does not move
the frequency.

PRESET moved the coarse code on an unmeasured factor
----------------------------------------------------

The first version of the repeated PRESET kept the old rule for a move past the fine range, which moves
the coarse code by one and counts again at fine 32. With the ss_hot figures of the model bench the cold
start at 127.5 MHz counted 24 at coarse 3, and preset_factor asked for 36 codes. The coarse move and
the recount then took four counts and 14.7 us to lock, although 22 codes at the 1.09 MHz step would
have stayed in range. In a `make logic-bench` hand run (model) the cold start at 125 MHz measured a move
one code past fine 63, moved the coarse code and took 15.0 us. Fix: a move past the range on
preset_factor goes to the end of the range and counts there first, and a code one past either end is
taken as that end. The same runs then locked in 12.58 and 12.81 us, with three counts each.

Shortened curve runs read their last pulse early (fixed)
--------------------------------------------------------

The inj bench's curve runs ended 0.3 of a reference period after their last reference edge. At ss_hot
the pulse centre comes 1.2 ns after its edge, so only 1.4 ns of the 2.3 ns over which a pulse's step is
read was left after the last pulse. In the first hand run with 14 pulses of both segments at ss_hot
(schematic) that step read 3.5 degrees low, which moved the offset term by 1.6 of its standard error and
the predicted ranges by -0.4 and -0.8 MHz. The 17-pulse curves had the same short last pulse, diluted
among the others. Fix: the curve runs go on half a period past their last edge, and the bench stops
with an error if a pulse's window is still cut. The first 13 steps of the run matched the sign-off
run's to 0.0001 degrees, so only the last pulse was wrong.

Pauses at set times moved the lock runs' time points (fixed)
------------------------------------------------------------

The lock runs of the inj bench first paused for their slip check with ngspice's `stop when time > T`.
ngspice places a breakpoint at T and restarts the step from a fraction of itself there, so every later
time point moved, and an RC branch paused once gained three points. Fix: a pause counts accepted time
points of the 5 ps step (`stop after`). A fork of the inj deck at tt paused twice that way wrote the same
waveforms as an unpaused fork, digit for digit.

inj bench CPU cut by a sixth to a fifth, not a third (open)
-----------------------------------------------------------

A hand run of the inj bench at tt on the previous revision (schematic, with the CPU figures added) used
1,700 CPU-seconds: 153 in the free run, 583 in the two curve runs and 961 in the three lock runs. The
bench now fits the curve with both segments to 14 pulses and segment A's to 10 (17 each before), solves
with KLU (the sparse solver spent a seventh of the run factoring), and stops a lock run at a slip in its
window. Hand runs of this revision used 1,423 CPU-seconds at tt, 800 at ss_hot against 1,020 before,
and 1,127 at ff_cold, with every side confirmed at the share it had in the last sign-off run. The CPU
figures move by a fifth from run to run on the shared machine (1,007 and 800 at ss_hot for nearly the
same runs), so the simulated time points are the firmer measure: they fell by 9% at tt and ff_cold and
by 11% at ss_hot, and KLU takes 11 to 20% off each point in runs side by side.

The slip stop never fired. At tt and ff_cold the low side fails at 0.9 of its predicted range, but in
the last sign-off run and in these hand runs that run slipped once in period 8 or 10, inside the settling
part, and then held exactly 32 tank edges in every period of the window while it drifted 590 to 1,650 ppm.
It fails on the mean frequency, which only the window's last edge gives. At ss_hot both sides hold at
0.9, so no run fails there.

The rest is set by the rows. The free run (70 ns, for the drift row) and the lock runs took 66% of the
old cost at tt and 60% at ss_hot, and a lock run's length is set by its settling. In the last sign-off
run and in these hand runs every decision stays the same with 20 or 18 periods in place of 22, but the
low side at ss_hot then reads 4.1 and 6.4 ppm against 2.8 (the limit is 10), because its pulses take
back only a third of an error each. The runs keep 22 periods.

Fewer curve pulses moved the terms at ss_hot. There the 30 MHz offset slides the arrival by 0.254 cycles
a period, about half the curve's period, so the pulses fall in two narrow groups of phase (0.20 to 0.22
and 0.46 to 0.49 of a cycle) and the fit leans on their slow drift. Fits to the first 8 pulses of the
sign-off run's curves moved the offset term by 2.3 of its standard error with both segments and by 1.5
with segment A alone.

Phase after a reference step read across the pulse
--------------------------------------------------

The first phase-step comparison read the transistor phase at each pulse as the fit run reads its lock
phase, from the time since the last tank crossing over the half period that holds the pulse. The crossing
after the pulse already carries the pulse's own correction, so at tt a pulse that arrived 18 degrees early
read as 12 degrees early, and the model error came out at 24 to 45% for steps of plus and minus 0.05 and
minus 0.1 of an output cycle (hand runs of the fit deck, schematic). Fix: the bench reads each pulse's
phase from the crossings in the 2 ns before it, carried on at the free-running frequency, which is how the
curve run reads its arrival phases and what the model's arrival phase means. The same runs then gave 15%,
6% and 4%.

Model pulls back too fast on the weak side of segment A's curve
---------------------------------------------------------------

With the reference stepped 12.5 ps later, the pulses arrive late, and only the low side of segment A's
curve can take the step back. In hand runs of the fit deck (schematic) the model then disagreed with the
transistors by 15% at tt and 36% at ss_hot, against 6% and 12% for the same step the other way, and 8%
and 7% both ways at ff_cold. At ss_hot the transistors took back 5.8 degrees a pulse there, while the
fitted sine gives 6.6, so the model ran ahead by about a degree a pulse. The three-term fit leaves
residuals of about a degree, which also put the model's lock phase up to 2 degrees from the transistors'.
The bench steps the reference earlier, where the curve pulls hard, and the low side stays open. A
second-harmonic term in the model's curve is the next thing to try.

Fine slope from one code step
-----------------------------

The first version of the shorter code search took the fine slope from the two codes that bracket
4.000 GHz, -0.864 MHz a code at tt and -1.139 at ss_hot against -0.827 and -1.09 fitted over three codes,
and it took the curve's terms at the fit run's own frequency, which moved the offset term by 0.19 and 0.31
degrees. In hand runs of the loop bench (schematic) the settling runs then went another way. At tt the
fine code dithered between 39 and 40 in ACQUIRE and ended on the zero-error code 39. The transistor run
two codes slower (41) then ran 0.18 MHz above the reference at the gates, because at tt the whole
transistor deck runs about 1.3 MHz faster than the fit deck at the same code, so the skipped pulses
drifted earlier and transistor_correction_sign read 0. At ss_hot the code walked from 45 to 43, where the
fitted tank runs 0.86 MHz fast and only the weak side of segment A's curve holds it, the phase slipped at
the gates and the logic never entered LOCKED. Both runs gave loop.locked 0. Fix: the slope is fitted over
the chosen code and its two neighbours again, at the cost of one more oscillator run, and the terms are
taken at the search's frequency again. The settling runs at tt and ss_hot then followed the sign-off
run's path code for code. Which of the two changes moved them is not known. Open: the lock verdict
depends on which code next to the zero-error code the settling run ends on. Ending on the zero-error code
itself leaves the transistor run's tank faster than the reference at tt, so the transistor run's offset
of two codes has no margin there.

Longer time step in the settling run
------------------------------------

The settling run spends about half of the loop bench's CPU at its 20 ps step. With 40 ps it took 102,070
time points against 154,756, and the pre-run and the settling run together took 1,110 s against 1,490 s
for the same runs at 20 ps beside it (hand runs at tt, schematic, same fit figures). The fine code then
dithered between 39 and 40 and ended on another code than at 20 ps, and the phase over the last 16
cycles moved 0.256 ps against 0.162, so the two runs can't be compared figure by figure. The step stays
at 20 ps.

CI over its CPU budget (open)
-----------------------------

The clean-clone run of .ci/run for revision c68fe06 exited 0 in 70 minutes on 8 cores with nothing else
running, and used 17,654 CPU-seconds (294 CPU-minutes, user and system time of the whole run, measured
by /usr/bin/time), against the 150 CPU-minutes that a 2-core CI machine allows. The loop bench printed
2,530, 2,283 and 2,922 CPU-seconds at tt, ss_hot and ff_cold (129 CPU-minutes, 901 to 1,232 of each in
the whole-deck transistor run), the inj bench 1,059, 800 and 1,104, the model bench 389, 440 and 395, the
spur bench 395, 350 and 368. The fault check runs the model bench at tt twice (with and without the
planted fault), and the logic testbench took about 9 CPU-minutes with its builds. Cuts tried this
revision took a sixth off the inj bench and kept the loop bench level while it gained the phase step.
Next: the settling run's kit buffers and reference path (over a third of the loop bench), the transistor
run's length, and the oscillator runs that the osc, loop and model benches each repeat at the corner.

CML latch tail left in triode by a higher clock bias
----------------------------------------------------

The loads of both CML latches were moved 0.16 V below vdd at ss_hot to keep the detector's kick within
1.95 V, and the clock bias was raised from 0.56 to 0.64 of vdd to give the tail its headroom back. In a
hand run of the div bench at ss_hot (schematic) the tail's smallest VDS - VDSAT over the 3.0 to 4.5 GHz
steps was then 3.8 mV, with a mean of 50 mV. Cause: at the clock's peak the clock transistor is in triode,
so the tail sits just under the tracking pair's source, which the lower loads had pulled down. The clock's
common mode lifts only the dip at the clock crossing. Low-threshold tracking and regenerative pairs gave
14.5 mV (mean 80 mV). Fix: the clock pair is low-threshold too, which gave 85 mV (mean 139 mV) and a
highest toggle rate of 7.5 GHz in the same bench.

Slower edges did not stop the output buffer's overshoot
-------------------------------------------------------

A hand run of the output buffer alone at ff_cold (schematic, 0.6 V a side of sine at 3.7 GHz through
20 Ohm, 35 fF on clk_out) reproduced 1.984 V on clk_out and 2.054 V on the dummy's unloaded output. With
15 fF on each second-stage output clk_out still reached 1.967 V, and with a second stage of half the width
1.957 V. Cause: each stage's gate-drain capacitance lifts its output while the input is still under the
NMOS threshold, so the overshoot follows that capacitance's share of the output node more than the edge
rate. A local supply through 50 Ohm gave 1.939 V on clk_out and 1.952 V on the dummy. Fix: the buffer
runs from a local supply through about 100 Ohm with 1 pF, its wells included, and the dummy drives 32 fF
like clk_out. The same run gave 1.890 V and 1.904 V, and a duty cycle of 48.9% against 49.5% at ss_hot.

Sync reset held by a stopped reference
--------------------------------------

The retimer ended its sync reset on the next retimed reference edge, and its request and delayed
flip-flops had no reset and were clocked only by that edge. In a hand run of the retime bench at tt with
those cells (schematic), rst rose on the reference edge that took the request and never fell once the
reference stopped, so clk_log ran 0 cycles in the 300 ns after that edge. The same cells passed the
supply ramp at tt (19 cycles), while the design review saw rst stuck high at ff_cold until the first
reference edge. Fix: rst ends after 16 div2 cycles, counted by four small TSPC stages that run only
while rst is high, and sync_req low clears the request flip-flop and the done latch at once, so every
state element of the sync path starts cleared without a reference.

Clocked keepers pumped past the supply
--------------------------------------

The retimer's latches and flip-flops held their nodes with clocked keepers, two devices in series on
each side. The node between them floats whenever both are off, and each clock edge pushed it past the
rail. In a hand run of the retime bench's phase case at ff_cold with those cells (schematic, 60 ns, two
sync resets), the keepers' inner nodes reached 2.24 V and -0.27 V, and the largest voltage across two
terminals of a retimer or TSPC device was 2.30 V. Between the two resets 173 of 229 devices saw more than
1.95 V. Fix: every keeper is a weak inverter (0.42/1) with no series device, and the request flip-flop's
clear is a single device beside it. The static parts of the retimer then reached 2.04 V at ff_cold in the
same case, which is the overshoot of fast edges on a 1.89 V supply and still over 1.95 V.

Correction curve read before the swing recovered
------------------------------------------------

A pulse takes 1 to 3.5% of the swing, and the tank runs fast for 3 to 6 ns while it recovers. Every curve
read a pulse's step from the crossings 0.3 to 2.3 ns after it, so it missed the end of that recovery and
read each step 1 to 3 degrees short. At tt segment A's curve then predicted 3.21 MHz below the tank, where a
lock run at 2.92 MHz slips, and the model and the logic bench carried the same excess. On the loop bench's
reference step 18 degrees late the model then pulled back faster than the transistors (15% at tt and 36% at
ss_hot). Fix: the inj, loop and model benches read each step in the 2 ns before the next reference edge,
and the loop bench carries it back to the pulse at the fit run's own frequency instead of the search's,
because the read now lies about 6 ns from the pulse. With the same fit runs the early and late steps gave
3.9 and 8.6% at tt and 4.0 and 17.0% at ss_hot (hand runs of the loop bench's fit and step part,
schematic). The curve at tt moved from 10.7 to 11.9 degrees of offset, and segment A's low side from 3.2
to 2.85 MHz.

Second harmonic in the model's curve (not taken)
------------------------------------------------

After the corrected read, the model still pulls back faster than the transistors on the late step at
ss_hot (14.0 against 17.1 degrees at the fifth pulse), and the three-term fit leaves residuals of up to
1 degree at ss_hot and 2 degrees at tt. We fitted two more terms, sin(8 pi a) and cos(8 pi a), to the same
curve runs and stepped the model's phase pulse by pulse in Python with each fit (an emulation of the step
testbench, not a run of it). The residuals fell to 0.3 degrees, and the late step at ss_hot went from 16.3
to 0.4%, but the early step at tt went from 3.9 to 12.8%. At tt the curve run's twelve pulses come in pairs
and leave a gap of 47 degrees around the lock phase, because 30 MHz of offset moves the arrival by almost a
quarter cycle a pulse, so the extra terms are free to bend the curve where the lock sits. The model keeps
three terms. A curve run whose offset spreads the arrivals evenly is needed before more terms can help.

Whole-deck stress save list cut short
-------------------------------------

The loop bench's transistor run first named the 358 nodes that the stress reader needs in one save
command. ngspice's shared library kept only the first 84 names, so a 2 ns run of the transistor deck at
ss_hot (outside the bench, schematic) found no vector for xtop.inj_pulse_boost, and the first ss_hot hand
run of the bench with that change was stopped before its transistor run. The names now go in twenty to a
save command, and the same short run read every node (1,027 kit devices, 1.949 V on a retimer device in
the first 2 ns of start-up, which the bench does not read).

Detector drains and hold latch pumped past the rail
---------------------------------------------------

The design review's whole-deck run at ff_cold put 2.16 V across the StrongARM's input pair (1.958 V at
ss_hot) and kicked the CML divider's outputs to 2.03 to 2.06 V. A PMOS reset held the pair's drains at
vdd between decisions, so the rising samp_clk edge coupled them past the rail, and their fast rise
through the pair's channel at the end of each decision kicked div2_p and div2_n. The NOR hold latch had a
floating middle node in each PMOS stack, which the edges of its inputs pumped past the rail as well. With
the old detector in the present trim bench at ff_cold (schematic, every node saved, outside signoff) the
drains reached 2.14 V at the first sample edge and 2.11 V later, the latch's middle node 2.15 V, and
div2_p 1.47 V. Fix: the drain resets are removed, so the drains charge to a threshold below vdd through
the latch NMOS, the output resets are minimum size, and the hold latch is a pair of cross-coupled
inverters that NMOS devices set and clear. In the same bench the drains now peak at 1.62 V and div2_p and
div2_n at 1.375 V (1.36 V at ss_hot).

Trim bench devices still over 1.95 V at ff_cold (open)
------------------------------------------------------

The trim bench at ff_cold (schematic, the signoff deck rerun with every node saved) still puts more than
1.95 V across 34 devices of the sample trim, 16 of the reference buffer and 11 of the detector. At tt the
first two causes below still put 2.05 V across XMswitch0 (8 devices of the sample trim over 1.95 V), and
at ss_hot the largest figure is 1.941 V, in the fine bank. The causes at ff_cold are these:

- With few fine bits on, fine rises in about 100 ps when ref_buf falls, and each unit capacitor lifts its
  switch node above vdd faster than its switch can pull it back (2.16 V across XMswitch0, falling to
  2.02 V at bit 4, where the larger load slows fine down).
- A code change that turns several fine bits on at once raises the ties' gates together, and their
  channel charge lifts fine to 2.09 V against XMfine_p (1.995 V across XMtie5, whose bit stays off).
- The bit inverters' outputs overshoot the rail on the fast edges of the trim bits (up to 1.99 V), and the
  kit buffers that stand in for the logic dip to -0.07 V before a rising edge (1.962 V across XMtie0).
- In the detector's reset, the rising output couples into the output that is already high through the
  latch devices (1.977 V on out_b), and samp_clk overshoots to 1.971 V.
- In the reference buffer, the master keepers' nodes reach 2.04 V at the first reference edge after
  power-up, and the pulse path's largest figure after that is 1.966 V (late_1).

We tried five changes, each in one trim bench run at ff_cold (schematic, outside signoff), and kept none.
A PMOS that equalizes the StrongARM outputs during reset raised the outputs to 2.007 V, because the
samp_clk edge couples in through its gate. Latch PMOS of 1 um instead of 2 um gave 1.981 V, and 1.981 V
again with the hold latch's NMOS at 1 um. An input stage pull-up of 1.7 um with fine switches three times
wider took every switch node below 1.95 V, but fine still reached 2.08 V on a code change, and the
junctions of the wider switches shrank the fine span until overlap_min_ps fell to -3.1 ps (20.0 without
the change). A pull-up of 0.85 um alone brought XMswitch0 down to 1.98 V, but a code change then lifted fine to 2.15 V
and kicked b6 to 2.43 V. Driving each fine tie's gate from a weak local inverter (0.42/1 um), to slow
the code edges at the ties, held those gates so weakly that the edges of fine coupled them to 2.67 V,
with the pull-up at 3.4 or at 0.85 um. A fix needs slower code edges at the ties and a switch node that
the fine edge cannot lift, and it changes the trim's steps, so the trim bench must then be rerun at every
corner.

Lock-range search too costly once the curve was read late
---------------------------------------------------------

With each step read in the 2 ns before the next reference edge, the both-segment curve at tt predicted 10.75
MHz below the tank and 19.87 MHz above it, close to the edges that the lock runs found. The search still
moved down by half from a failed prediction and always took four runs a side. In a run of the inj bench at
tt (schematic, TURVANE_JOBS=2, other benches sharing the machine) four of the eight lock runs held and three
of the other four ran to their end, the low side ended at 9.40 MHz held against 10.75 failed, and the lock
runs took 1,923 of the bench's 2,348 CPU-seconds, against 1,423 for the previous revision. Cause: a run near
the edge rarely loses a whole cycle in the window. It drifts past the window's 10 ppm instead (the run at
10.75 MHz below kept 32 tank edges in every period and ended 1,371 ppm off), so it runs to its end like a
held run and the stop at a slip saves little. Fix: the search moves by a quarter from the prediction, and a
side ends once its last held and first failed runs lie within an eighth of the prediction, which is the
bracket that four runs reached before. A second run at tt with this search took three runs a side, gave the
same low side and 19.87 MHz held against 22.35 failed above, and used 1,241 CPU-seconds (988 in lock runs).
The machine was less loaded then, and its free run took 55 CPU-seconds against 105 in the first run, so part
of that drop is the load. At ss_hot (schematic, same conditions) the low side took three runs (6.80 MHz
held, 7.94 failed) and the high side four (12.76 held, 14.36 failed), and the bench used 1,451 CPU-seconds,
1,136 of them in lock runs. The lock_range row stays open at 9.40 MHz (tt) and 6.80 MHz (ss_hot) against 15.

Series order in the TSPC stages (open)
--------------------------------------

We moved every clocked device of the TSPC stages, in the chain and in the retimer, to its rail. In hand
runs of the retime bench's phase case at ff_cold (schematic, div2 through a kit buf_4), the largest
voltage across two terminals of a chain device between the two sync resets fell only from 2.16 V to
2.13 V. The node between a data NMOS and its clocked foot is pushed to -0.24 V when the clock falls with
the data device off. Putting the clocked NMOS next to y and z instead raised the figure to 2.31 V,
because the clock then pushes the dynamic node itself. Cause: a node between two off devices takes
about an eighth of the clock swing through the overlap capacitance of the device beside it, and the
order of a series pair only chooses which node floats. The TSPC stages still miss 1.95 V at ff_cold.
Next: static flip-flops for div8 to div64, whose rate allows them, and added capacitance on the stack
nodes of div4, costed against the tspc_speed row.

Stack capacitors and charge sharing in the TSPC stages (open)
-------------------------------------------------------------

We put MIM capacitors on the stack nodes of the TSPC stages to damp the clock's kick, and moved the reset
PMOS of the chain's stage and of the retimer's counter stages to the rail, above the precharge device, so
that stack2 is tied to vdd outside a reset. The runs were hand runs of the retime bench's first phase case
at ff_cold and the div bench at ss_hot, all schematic. With the cells left by the previous session, the
largest voltage across two terminals was 2.21 V in the retimer and 2.16 V in the chain, and 242 of the
299 retimer and chain devices were over 1.95 V.

With 18 fF on every stack node and 8 to 18 fF on x, y and z, every stack node of the chain stayed within
70 mV of its rail, but the div bench found no clock from 2.25 to 6.38 GHz that the lone stage halved, and
the shortest clk_log cycle around a sync reset fell to 3.99 ns. With the capacitors on stack2, stack3 and
stack4 only, the stage failed at 2.25 GHz and clk_log stopped after the second reset. Cause: stack1 and
stack4 share charge with floating nodes. stack4 is still low when y rises at the start of the precharge,
so z, floating high, spreads its charge over the capacitor and the stage flips (stack1 does the same to
x). Minimum devices that hold stack1 low while z is high and stack4 high while y is low made it worse
(2.42 V), because the clock then pushes the held node past the other rail. A narrow clocked device beside
a wide data device (1 against 3 um) left the chain at 2.15 V, because the data gate's own edge kicks the
stack node as well.

We kept the capacitors on stack2 and stack3, which never share charge with a floating node, and put 8 fF
on the retimer's static nodes that overshot (the flip-flops' leader, follower and clock_b, arm, done_b and
arm's stack node). 8 fF on count_end and on the decoder NOR's two stack nodes also kept them under 2.0 V,
but in the retime bench at ss_hot count_end then rose 0.54 ns after count2, after the fall of count1 on
which decide samples it. The count never ended a sync reset, so the second reset of every phase case
never ended and stopped_cycles was 0. Those three capacitors were taken out, and a hand run of the first
phase case at ss_hot then gave a 15.97 ns shortest cycle.

The cells as committed give these figures (schematic). The tt run still had the three decoder
capacitors, which only slow count_end.

=================  ===========  ==============  =================  ==================  ===================
Bench and corner   ramp_cycles  stopped_cycles  sync_cycle_min_ns  terminal_max_v (V)  devices over 1.95 V
=================  ===========  ==============  =================  ==================  ===================
retime, ff_cold    19           20              8.96               2.18                211 of 299
retime, tt         19           19              8.96               2.06                41 of 299
retime, ss_hot     19           19              15.97              1.947               0 of 299
=================  ===========  ==============  =================  ==================  ===================

The div bench at ss_hot gives tspc_max_ghz = 5.06 (4.50 before, because the precharge now hangs from a
node tied to vdd) and cml_max_ghz = 6.75. At ff_cold the chain's worst device reaches 2.12 V (stack4 at
-0.23 V under z) and the retimer's 2.18 V (count_end against the decoder NOR's stack node end_stack2).
The retimer's other static nodes reach 1.90 to 2.0 V there, and its TSPC cells 2.07 to 2.13 V, the same
kicks as in the chain. At tt the chain reaches 1.99 V.

In a hand run of the same case with div8 to div64 replaced by static flip-flops (the retimer's flip-flop
with its output fed back, cleared by rst), the largest voltage on those stages was 1.98 V against 2.12 V
for the TSPC stages. Static nodes in these cells overshoot by 40 to 100 mV at ff_cold in a schematic run,
and at 1.89 V that is most of the 60 mV that the limit leaves. The TSPC stages still miss 1.95 V at
ff_cold. Next: static flip-flops for div8 to div64 in the top netlist, with slower edges on their
internal nodes, and a TSPC stage for div4 alone whose stack1 and stack4 are not left floating.

Settling run at a 40 ps step
----------------------------

The settling run now takes a 40 ps step, since the longest chain of CI is the loop bench and the settling
run was most of it. Its oscillator is the fitted phase integrator, so the step sets no tank frequency, and
the transistor reference path still forces short steps at every pulse edge. In the loop bench at ff_cold
(schematic, this branch) the settling run took 112,532 time points and about 18 minutes of wall time on
a shared machine. From a start 42 degrees early and two fine codes above the zero-error code (15 / 24)
it ended on fine 24 itself, with the fine code dithering between 24 and 25 before the logic entered
LOCKED 2,274 ns after the first pulse. The last 16 cycles held 0.220 ps of phase and 0.79 ppm of period
error, against the 1 ps and 10 ppm of the settling condition, so the lock figures hold at ff_cold. They
were read from the run's waves with the bench's own code after the bench was stopped (next entry).
The tt hand run of the earlier entry ended on another code than at 20 ps, so tt and ss_hot still need
their sign-off runs at this step.

Transistor deck's operating point at ff_cold (open)
---------------------------------------------------

The same loop bench at ff_cold ran its search, fit, step and settling runs, and then its whole-deck
transistor run did not reach its first pause (about 72 ns) in 48 minutes, so the bench was stopped.
A 0.3 ns run of the same composed deck in plain ngspice showed why. The operating point failed dynamic
gmin stepping, true gmin stepping and source stepping, with or without the .ic on the tank and with 50
gmin and source steps, and ngspice fell back to its transient operating point. Its default is 10 us of
transient, in which the core oscillates at 5 ps steps. A loop bench run of the same cells at ss_hot
found its operating point by dynamic gmin stepping. The CI run of c68fe06 at ff_cold, before the
retimer's reset counter and the CML bias changes, also finished. Which block has no operating point at
ff_cold is not known. Fix, not yet run through the whole bench: the transistor run sets the fallback
to 2 ns of transient at 10 ps steps (ngspice's optran command), which the bias and the tank's start
follow long before the run lands its first pulse. With it the 0.3 ns run finished in about two minutes.
The transistor run alone at ff_cold with that fallback (started from the stopped bench's printed fit
figures and settling start, through the bench's own function) reached its end at 175.8 ns in 17 minutes
of wall time, and the bench's check then stopped it. The logic raised inj_en at 62.9 ns, a reference
cycle before the settling deck's 70.9 ns, so the first enabled pulse came at 70.7 ns against the 78.8 ns
that the run was landed for. Read from the run's waves, the last 10 reference cycles still held 32
clk_out cycles each, the phase at the pulses held within 2.85 degrees, and the correction sign was
right, but loop.locked, loop.terminal_max_v and the rest of the loop figures at ff_cold are still not
printed. The earlier enable is probably the logic's reset path starting from the transient operating
point, since the same deck found its own operating point at ss_hot and passed this check. Next: find
the block without an operating point at ff_cold, or land the run on the transistor deck's own first
enabled pulse.

Second removed pulse in the track gear (not taken)
--------------------------------------------------

The first fix tried for the loop resting a code away from the zero-error code was the GEARS1 track_skip
reset value at 2, so that each gate of the track gear removes two pulses in a row as the acquire gear
does. The logic testbench passed (262 checks, with its GEARS1 reset value and track gear gap checks
moved to the new default) and the logic bench passed all 29 cases. The loop bench at ss_hot (schematic)
then gave a final distance of 2.964 fine steps. The settling run started at fine 40, two codes faster
than the zero-error code 42 (3.999962 GHz, -1.073 MHz a code), stepped to fine 39 at 1666 ns in ACQUIRE,
away from the zero error, and slipped (period error -1291 ppm, 176 ps peak to peak). The transistor run
of the same bench, which stays in ACQUIRE and never reaches the track gear, missed as well (phase hold
89.8 degrees, correction sign 0), so the slip does not come from this change.

The change cannot move the figure in any case. The settling run stops about 30 reference cycles after
LOCKED (entered 2274 ns after the first pulse), and the track gear gates once every 256 cycles and needs
more than 64 gated toggles for a step, which takes at least 133 us. The final code is therefore the one
that ACQUIRE left, and the acquire gear already removes two pulses. Two pulses are not enough on their
own either, because the gated decisions come at a fixed phase of the trim's dither. A gated sample then
differs from the one before it only where the drift exceeds the distance from the edge to the trim point
on that side, anywhere up to a whole trim step, and that tells the sign of the error but not whether the
neighbouring code is nearer. The logic bench shows the same thing at its typical figures, where the cases
end on either code of the pair around the zero error (0.41 or 0.59 of a fine step). In LOCKED the second
pulse would also double the edge's excursion at each gate (4.4 against 2.2 ps at ss_hot for a code of
error), which adds to the sidebands at 125 MHz / 256 and to the gates' jitter term. The RTL stays as it
was, and with it the loop bench at tt (schematic) settled at fine 38. That is one code from the search's
zero-error code 37 but 0.359 of a fine step from 32 times the reference on the fitted oscillator
(4.000517 GHz at code 37, -0.806 MHz a code), which meets the row. At ff_cold the settling run ended on
the zero-error code 24, about 0.21 of a fine step from 32 times the reference (3.999883 GHz, -0.547 MHz a
code), read from the run's logic dump because the bench's process ended in its transistor run without
printing its figures.

Drift measurement in the acquire gear (dropped)
-----------------------------------------------

An earlier session left an unfinished nearest-code check in the RTL. On request the alignment removes
ten pulses in a row and counts its trim moves while it follows the drifting edge, and tvn_track measures
the code and its neighbour towards the zero error and keeps the one with fewer moves. The change lints
clean in Verilator but was never simulated, and by its own estimate the ten removed pulses let the edge
drift 31 degrees at ss_hot for a code of error, against 41 degrees to the unstable side of segment A's
curve. A loop bench run takes about 31 minutes of wall time at one corner, so the check could not be
tested and judged at every corner in the time left, and it was dropped. A measurement that compares
the two codes, like this one, is still what the nearest code needs.

No drift in the transistor run at tt
------------------------------------

The transistor run now starts beside the settling run from the fit run's lock, two fine codes slower than
the zero-error code (fine 39 at tt, where the fit puts code 37 at 4.000513 GHz and a code at -0.806 MHz).
In the loop bench at tt from the early start (schematic, `make loop-cases` on revision 2f27327) the run
held 32 cycles with a phase hold of 0.28 degrees, but over the acquire gear's two removed pulses the phase
moved 0.2 ps earlier instead of about 4 ps later, so the correction sign read 0 and loop.locked 0. The
pulse phases stayed at 3.5 to 3.8 degrees, as at the zero-error code. Cause: the whole transistor deck runs
about two codes faster than the fit at tt, and two codes left nothing to read. The same cases at ss_hot
and at 122.5 and 127.5 MHz read the right sign. Fix: the transistor run starts three codes slower, as the
runs of c68fe06 did (one code of settling error plus two).

Transistor run's landing and the whole deck's operating point at ff_cold
------------------------------------------------------------------------

The transistor run used to pause before the reference edge of the settling deck's first enabled pulse
and then checked that its own first enabled pulse came there. In the hand run of the previous entry the
logic enabled injection one reference cycle earlier in the transistor deck, so that check stopped the
bench. The sync reset ends 16 div2 cycles after it starts, which at 4 GHz is exactly one reference
period, so which edge releases the logic can move by a cycle between the fitted and the transistor
divider. Now the transistor run pauses a fortieth of a period before each reference edge from the
first one on, reads inj_en from a change dump of the run so far, and lands on the first edge that
finds it high. The settling deck still gives the pulse's delay after its edge, since both decks have
the same reference path. The check that the first enabled pulse came where the run was landed stays,
against the run's own landing. It fails if inj_en is already high at the first edge, or still low four
cycles past the settling deck's edge. In both runs below inj_en rose at 70.94 ns, as in the settling
deck, so the earlier shift did not come back.

For the operating point, we ran .op on blocks alone at ff_cold (signoff's .spiceinit, codes and logic
outputs on DC sources, clocks low, reference high). The bias, the CML divider, the detector and the
output buffer converged at once, and the reference path by dynamic gmin stepping. The resonator (bias,
core, line, banks and injection) failed both gmin methods and converged by source stepping, as the same
blocks from c68fe06 did. The TSPC chain (div4 to div64) needed dynamic gmin stepping, and the retimer
failed it and converged by true gmin stepping, where the c68fe06 versions of both converged at once. In
the retimer's solution several static nodes sit between the rails: set at 0.88 V (the output of the
finish stage, a TSPC stage whose reset input is tied low, so its output floats while its clock is low),
held8_b and held16_b at 0.70 V, and the leaders of the phase flip-flops at 0.57 V.

The whole loop deck, logic included, fails all three methods. With the c68fe06 retimer in place of the
new one and every other cell as it is, the same deck found its operating point by source stepping in
21 s. With the c68fe06 TSPC stage instead, it still failed. The top level with DC sources on the code
and logic lines and the new retimer also has an operating point by source stepping (tank at 0.698 V on
both sides, rst at 0, clk_log high), but it fails again once the code lines pass through 1 ohm
resistors. So the block that the homotopy cannot get through is the retimer, with its floating and
mid-rail nodes, and a DC solution does exist. We did not change the cell, since a change would need the
retime bench again at every corner, and the 2 ns transient operating point stays.

Both ff_cold cases of the loop make target then ran to the end (schematic, this branch, about 25 minutes
of wall time each, side by side). The search, fit and step figures are the same in both: coarse 15,
fine 24, 3.999889 GHz, lock phase 3.41 degrees, sample margin 63.8 ps, model_error_pct 9.7 (early step,
pulse 2, the late step 5.1).

===============================  =================  =================
Figure                           early start        late start
===============================  =================  =================
start (fine, degrees)            26, -42.9          22, +44.6
settle_locked, logic_locked      1, 1               0, 0
period_error_ppm                 1.584              -123.241
phase_pp_ps                      0.197              22.224
final code (coarse, fine, trim)  15, 24, 17         15, 22, 70
final_distance_steps             0.204              1.796
transistor_phase_hold_deg        2.30               0.98
transistor count min and max     32, 32             32, 32
transistor_correction_sign       1                  1
locked                           1                  0
terminal_max_v                   2.1138             2.1138
cpu_s                            2222.1             2228.0
===============================  =================  =================

The largest terminal voltage, 2.1138 V, is on xtop.xretime.xcount1.xmp2 in both runs, a device of the
retimer's reset counter, so loop_device_voltage misses at ff_cold. The late start did not settle. The
logic stayed in ACQUIRE and never moved the fine code from 22, two codes below the zero-error code. The
trim ran down to 0 by 155 ns, was at 118 by 251 ns, and then wandered between 65 and 99 in a slow
triangle of about 1.5 us until the run ended, without reaching either end of its range. The cause of
that was not looked into.

Phase hold misread across the half-cycle wrap
---------------------------------------------

The loop bench's transistor run reads the tank's phase at each pulse modulo a half cycle. In the tt case
of `make loop-cases` on revision bef9cfc (schematic, early start, three codes slower) the pulses sat at
0.1 to 0.2 degrees and, after the acquire gear's two removed pulses, at 177 to 179.9 degrees, which is
3 degrees earlier. The hold was taken from the plain median of those phases, so it read 89.83 degrees
against the 7.2 degree limit, and loop.locked read 0. Fix: the phases are unwrapped around the first
before the median. Read again from the same run's waves, the hold is 2.96 degrees and the correction
sign 1, with 32 cycles in each checked period. The two-code run of the same case (revision 2f27327) had
read a hold of 0.28 degrees and a correction sign of 0 (entry "No drift in the transistor run at tt").

Loop from two codes fast and 45 degrees late (open)
---------------------------------------------------

The settling run started 45 degrees late from two fine codes faster than the zero-error code, where the
reference lies below the tank on segment A's weak side, did not settle at any corner (`make loop-cases`,
schematic, revisions 2f27327 and acf8627): the fine code never moved, and over the last 16 cycles the
period error was -1,188 ppm at tt, -808 ppm at ss_hot and -123 ppm at ff_cold. At ss_hot and ff_cold
the logic never entered LOCKED, and at tt it did at 2,273 ns on a slipping output. The early start from
two codes slower locked at ss_hot, at ff_cold, and at tt once the hold was read across the wrap, and
at 122.5 and 127.5 MHz. A second try set acquire_boost at
reset, with segment B off for the pulse before each gate and for the removed pulses (revision 5452594).
The late start still slipped at tt (-1,185 ppm) and ss_hot (-825 ppm), but that run does not judge the
change: the loop bench still held its own acquire_boost figure at 0, so the fit measured no two-segment
curve and the settling run's fitted oscillator never saw segment B. Only the transistor run had it, and
at tt from the early start it read a correction sign of 0: the phase stepped 4.2 ps earlier at the edge
before the removed pulses, where segment B first stayed off, and the pulse after them moved it the same
way as the drift. The same try found that the reference buffer gates segment B's pulse with inj_boost
alone, not with inj_en, so in the earlier two-segment runs segment B kept pulsing through every gate.
That change was not taken, because it could not be judged in the time left.
Cause, as far as read: two codes fast at tt is 1.6 MHz, against 2.7 MHz that segment A's curve predicts on its weak
side for a static lock, and each gate of the acquire gear removes two pulses, so the phase runs over the
curve's unstable side before the correction can hold it. The late start stays on the pending list
(loop_other_side) and in the make target's cases, and the loop bench's settling run in sign-off starts
early at every corner, as in the runs where the lock rows were first met. Next: the segment B try again with the
loop bench's figure at 1, so that the fit and the settling run see segment B; one removed pulse per
gate while the trim has not found the edge; and the same start in the logic bench on the model.

Fine step read before the tail settled
--------------------------------------

The clean-clone sign-off run of revision 9d7cbdc read osc.fine_step_min_mhz as 0.281 MHz at ff_cold,
under the specification's 0.3 MHz, where the run of c68fe06 had read 0.33. At coarse 30 the step from
fine 48 to 49 read 0.281 MHz against 0.42 to 0.48 MHz for its neighbours, and the core current read at
fine 47 and 48 was 0.1% below the codes around them. Each code of the osc bench's sweeps ran 2.5 ns
from its own operating point before a 1.5 ns window, while the core tail's gate filter (0.7 kohm with
about 5 pF) takes about 3.5 ns to follow the swing, so each code's frequency was read on a tail that was
still moving, by an amount that depended on the operating point found. A run of the osc bench at ff_cold
with the settle at 4 ns in the deck's own parameter line gave the same 0.2811 MHz, because the bench's
Python sets the settle. Fix: the sweeps settle for 5 ns. The osc bench at ff_cold then read 0.398 MHz,
with every other osc figure within 0.4% of the sign-off run (hand run, schematic, revision 9d7cbdc
with the change).

Uneven bank steps from the plate wiring (fixed)
-----------------------------------------------

The bank benches now print each bit's capacitance step per unit, switched on alone from code 0 and
off alone from the full code, and the spread between the bits over their mean. On the drawing above,
simulated on Magic's flat extraction with the switches merged at ss_hot, the coarse bank's bits ran
from 6.05 to 6.91 fF a unit (13.3 %) and the fine bank's from 5.09 to 6.86 fF (29 %). Every bit's
plates ran down into the bus band and along it to the bit's own bias block, so a bit with few units
carried far more wire per unit. Fine bit 0's plates held 16 to 17 fF to their surroundings, against
3 to 5 fF a unit for bit 5. Reversing the bus order, or spacing the buses wider, moved the spread by
less than two points. Fix: the plates no longer reach the band. Each bit's columns sit side by side,
and its two plate resistors sit right under one of them, so a plate reaches its resistor head and,
for a bit of several columns, a short bus just under the array. The bias blocks stay under the band,
where the resistors isolate their wiring from the plates.

Two causes remain that only a bit with few units feels. The plate resistors' own model capacitance
grows as a bit's units fall (fine bit 0's are 59 um long), which gives the schematic alone a spread
of 2.9 % (coarse) and 3.9 % (fine), and each resistor head with its via stack adds about 1.2 fF to
its plate. The fine bank came to 5.4 % at ss_hot. Its bits 2 to 5 now carry trim lines of 4 to
17 um of metal1 from each plate beside the outer gate line, which raised the fine bank's capacitance
at code 0 by 2 fF at ss_hot. With the bank benches on the extracted banks the spread is now 3.13,
3.19 and 3.07 % (coarse) and 4.55, 4.65 and 4.40 % (fine) at tt, ss_hot and ff_cold. The capacitance
at code 0 fell from 410 to 377 fF (coarse) and from 1619 to 1574 fF (fine) at ss_hot, the wiring
capacitance of the whole extraction from 1468 to 1166 fF and from 1792 to 1377 fF, and the areas
from 30,498 to 22,886 um2 and from 41,362 to 31,204 um2. The oscillator has not yet been simulated
on these banks. A shorter plate resistor for the fine bank's small bits, of a poly with a higher
sheet resistance, should carry less of its own capacitance, and would let the trim lines shrink.

Band recentred on the extracted banks (fixed)
---------------------------------------------

This is the second recorded attempt on range_high, fine_step_min, fine_step_max and fine_to_coarse with
the extracted banks, after the entry on the oscillator below the band. Every tank bench now simulates
the merged extraction of both banks. On the first drawing and the old tank the osc bench at tt read
f_max 3.929 GHz (range_high needs 4.08), f_min 3.456 GHz, fine steps of 0.288 to 2.26 MHz and
fine_to_coarse 0.145.

The core's four centring plates (37 fF) were worth only 1.6% of frequency, so the line had to get
shorter as well. We first dropped its tenth cell, which put the fine tap at two ninths of the line
instead of a fifth and raised the mean fine step against the coarse step at coarse 1 from 0.040 to 0.051
(hand runs of nine codes, tt). That would have missed fine_to_coarse once the steps were even. Instead
every cell of the line shrinks alike, so the tap stays at a fifth of its length. The fine bank's fixed
plates went from 11 to 9.5 um a side, because the bank's wiring adds about 200 fF across the tap (1.12
pF extracted at fine code 0 against 1.18 pF for the 11 um schematic, tt). This keeps the line's second
mode where it was. With the core's plates removed and the line at 0.9 of its length, the band held on
the first drawing (f_max 4.174 GHz at ss_hot, f_min 3.834 GHz at ff_cold). The fine rows still missed
there, because the steps were uneven: fine_to_coarse read 0.135 at ss_hot and fine_step_min 0.199 MHz at
ff_cold.

The evenly drawn banks carry less wiring, so the band rose by about 1.5%. With the line at 0.92 of its
length the band sits 110 MHz inside both limits, and every tuning row is met (osc bench, extracted
banks):

==========================  ========  ========  ========  ====================
Figure                      tt        ss_hot    ff_cold   ss, 1.71 V, -40 C
==========================  ========  ========  ========  ====================
f_min_ghz                   3.6999    3.5475    3.8085    3.6768
f_max_ghz                   4.2744    4.1904    4.3001    4.4205
span_ratio_min              1.928     1.977     1.546     2.042
fine_step_min_mhz           0.424     0.479     0.313     0.552
fine_step_max_mhz           0.900     1.099     0.531     1.418
fine_to_coarse_max          0.0385    0.0419    0.0327    0.0461
cpu_s_per_code              2.65      2.38      3.21      2.98
==========================  ========  ========  ========  ====================

The crossing's fine_to_coarse, 0.0499 on the schematic, is now 0.0461. The tightest row is fine_step_min
at ff_cold, 4% inside its limit. fine_step_min and fine_to_coarse pull against each other: a larger fine
step moves both by the same factor, so only a larger coarse step would give both more room. The same
tank on the banks' schematics (osc bench, tt) took 2.02 CPU seconds a code against 2.65 on the merged
extraction, and put the band at 3.839 to 4.627 GHz.

After the move, on the extracted banks: the spur bench at ss_hot read ref_spur -46.3 dBc (-45.1 before).
The inj bench at ss_hot met its pulse, gate, conduction and drift rows (inj_settle_drift 0.0272 MHz
against 0.0258 before), and its lock range fell from 6.07 to 5.81 MHz, still on the pending list. The
loop bench at tt locked (settle_locked, logic_locked and locked all 1, final distance 0.103 fine steps,
model error 7.2%) with its zero-error code at coarse 13 and fine 34. The loop bench's own
FINE_PER_COARSE of 39 fine codes a coarse code is now about 30 to 36 (coarse step over fine step near
the middle code), which only moves its first search estimate and its distance across a coarse boundary.

The recentred tank did not land, because the loop at ss_hot then settled off its zero-error code (the
entries below), so the landed tank is still centred on the banks' schematics. With the drawn banks'
merged extractions in that tank (osc bench conditions), the top of the band falls below 4.08 GHz at tt,
ss_hot and ff_cold, so range_high fails on the drawn banks, and a cold start of the real logic on a model
fitted to those runs ends in FAIL at 127.5 MHz at every corner and at 125 MHz at ss_hot. The README, the
datasheet and the pending list say so beside the rows that the schematics meet.

Fine codes settle slowly when stepped in place
----------------------------------------------

The osc_mono bench steps every fine code in one free-running transient and reads each code's frequency
once it has settled, to within a tenth of the smallest fine step. It was planned at about 200 CPU-seconds
a run. Hand runs of its deck (schematic, mismatch seed 1, coarse 11 and 12 at tt and 7 at ss_hot, codes 0
to 33) held each code for 12, 20 and 30 ns and read 3 ns windows at later and later times after each
step. The times below are the ends of those windows. A step that turns one unit on read 0.2 to 0.3 MHz off
its settled frequency 5 ns after the step, and at ss_hot it
took 11 ns to come within 0.08 MHz, a tenth of the smallest step there. The carry from 31 to 32, which
turns 31 units off and 32 on, read 1.7 MHz low 6 ns after the step and 0.16 MHz low after 16 ns, and came
within 0.08 MHz only after 20 ns (15 ns at tt). Its slow part has a time constant of about 7 ns at
ss_hot, close to the slowest of the start-up. Read 5 ns after each step, the step from 32 to 33 comes out
at -1.2 MHz at ss_hot and -1.7 MHz at tt, and read 8 ns after each step it is still -0.01 MHz at ss_hot,
so a short dwell fails the monotonic row on a sweep whose settled steps are all 0.74 MHz or more.

A try in Gray order, where each step turns exactly one bit, was worse. Bit 5 turning on alone read 12 MHz
off 4 ns after the step and had not come within a tenth of a step after 18 ns (ss_hot), because the
units turned on and off at a binary carry partly cancel. The transient grows with the number of units
that a step switches. Its cause in the circuit was not looked into.

Fix: the bench counts in binary, holds each code 12 ns and codes 16, 32 and 48 for 26 ns, after a
60 ns lead, and reads the last 4 ns of each. That costs more than planned (next paragraph). The tracking
loop meets the same transient whenever its fine code crosses a carry. Read over 5 to 8 ns after the carry
into code 32, the tank is still 0.9 MHz, about one fine step, below its settled frequency at ss_hot.

With that timing the bench took 301 to 319 CPU-seconds a run at tt, 249 to 296 at ss_hot and 313 to 336
at ff_cold (schematic, three seeds at each corner, two runs at once on a shared machine), about half as
much again as planned, and the extracted banks may double it. Each code of seed 1 then read within a
tenth of the smallest step of its reading at 30 ns a code (codes 0 to 33, largest difference 0.052 MHz
at tt, 0.077 MHz at ss_hot and 0.044 MHz at ff_cold). A 3 ns window had missed that at ff_cold (0.067
MHz against 0.051 MHz), because its reading scatters by about 0.03 MHz there.

Loop off its zero-error code at ss_hot on the extracted banks (open)
--------------------------------------------------------------------

With both banks simulated from their merged extractions and the tank recentred on them (line at 0.92 of
its length, no centring plates in the core, the fine bank's fixed plates at 9.5 um), the clean-clone
sign-off run of 0d04cc1 met every tuning row and fine_monotonic at every corner, but its loop bench at
ss_hot did not settle. The zero-error code was coarse 8, fine 22 (fine step 0.766 MHz); the settling
run from two codes slower and 45 degrees early reached LOCKED 2.28 us after the first pulse and ended on
fine 21 with the trim at 22, so final_distance_steps read 0.833 and the last windows drifted by -224 ppm
(settle_locked 0). lock_corners and nearest_code, met on the schematic banks, were missed; tt and
ff_cold locked (0.013 to 0.2 steps). The transistor run at ss_hot held 32 cycles a reference period with
the right correction sign. The banks' schematics stay in the loop (pending banks_in_loop) and the tank
returned to its schematic centring. This is the second recorded attempt on the banks in the loop, after
the uneven steps above.

The settling run was repeated at ss_hot on branch inloop (8090c53, the move above reapplied; signoff sim,
loop bench, one corner), with the same figures (fine 21 against 22, 0.833 steps, settle_locked 0). Its
logic trace and the fitted oscillator's phase were read. The fitted tank sits 0.128 MHz slow at fine 22
(f_zero 3.99987 GHz, fine step 0.766 MHz), against 0.036 MHz in the schematic run of e7ff2ab. From 0.64
to 1.79 us the loop held fine 22 with the trim at 76 to 77 and the fitted phase steady to 0.003 of a
tank cycle. At 1.79 us one tracking window stepped the fine code to 21, where the fitted tank is 0.64 MHz
(160 ppm) fast. There the fitted phase slipped by 1.06 tank cycles over the last 0.8 us, twice the 0.51 that the
free-running offset alone gives, so the pulses pushed it on; the trim followed it
down from 76 to 20, about one code every 14 ns over the slip, and no window stepped back. The monitor declared LOCKED at
2.35 us while the trim was still moving. The fitted correction per pulse has an offset of 0.0207 tank cycles beside
a sinusoid of amplitude 0.0358 (0.0235 and 0.0382 on the schematic), so it holds much less on one side of
the zero-error code than on the other. Three faults show here: the dead band lets one window step off a
code that is 0.17 steps from zero error; the fitted oscillator does not hold one step fast at ss_hot;
and lock is declared while the trim runs. Which of them to mend first (a wider tracking dead band, the
injection's one-sided pull, or a LOCKED that waits for a still trim) was not tried.

The third attempt took the first of those faults. On branch inloop (74a24cc, the move reapplied on 3c63696)
the acquire windows were lengthened from two decisions with a band of one to four decisions with a band of
two, so a window steps only when four gated decisions in a row agree, which should make a step off a code
that the detector cannot resolve four times rarer. The loop bench at ss_hot (signoff sim, one corner, run
folder loop_ss_a3 outside the project, 2186 CPU-seconds, 1324 s of wall time on a shared machine) gave the
same landing: fine 24 to 23 to 22 by 963 ns, fine 22 held for 1.15 us with the trim creeping from 82 to
74, then one window of four agreeing decisions stepped to fine 21 at 2115 ns, the trim ran from 74 to 32
in 0.3 us, LOCKED came at 2355 ns and the run ended on fine 21 (final_distance_steps 0.834, period error
-113 ppm, settle_locked 0; the transistor run held 32 cycles a period with the right sign, model_error 6.3
%). Four agreeing decisions at a code 0.17 steps from zero error show that the detector's decisions at
fine 22 are biased toward the faster code rather than random, so a longer window only delays the step.
The likely cause is the pulse's own pull (the fitted offset of 0.0207 cycles a pulse, 7.4 degrees here),
which moves the phase that the gated sample sees after each gate as a frequency error of the same sign;
on the schematic banks the fine step is 1.07 MHz and the same bias stays within half a step, while on
the extracted banks it is 0.766 MHz and does not. The change was not kept. This is the third recorded
attempt on the banks in the loop; the next step is to measure the detector's zero against the
zero-error code on the fit run (the decision with the pulses on, against the free-running tank) and to
take that offset out of the sample trim's aim, or to make the detector read a frequency error over more
removed pulses, within the jitter budget.

Jitter budget without its fine-step term (open)
-----------------------------------------------

The noise bench estimates four of the budget's five terms at every corner (noise bench, schematic, runs
of 8f18062 at tt and ff_cold and of 940de81 at ss_hot, section The noise bench in the README). The fifth,
the phase that each fine step moves in LOCKED (df * T_ref / beta, 2.2, 5.3 and 2.4 ps a code at tt,
ss_hot and ff_cold from the bench's own figures) at the rate of the model's code sequence, needs the
model with the real logic held in LOCKED for at least 20 ms with the detector's noise and a slow drift of
the sample path. The model draws every edge of the 4 GHz clock, and the logic bench's sample_path_warming
case ran 53 us of model time in 5.1 CPU-seconds, so 20 ms would take about 2,000 CPU-seconds a corner.
That is about three times the rest of the bench, and at three corners it would take CI from 339 to about
475 CPU-minutes, 59 minutes on 8 cores even if they were shared perfectly, against the 60 that CI must
keep. The term was therefore not simulated: the bench prints the other terms and their root sum of
squares (known_terms_fs), gives no noise.jitter_ps and fails, so the jitter row stays open. The sum over
10 kHz to 62.5 MHz of a step sequence is in the bench's code (turvane/jitter.py, step_sequence) with its
tests, ready for the code sequence.

Of the simulated terms the reference path sets the budget (275, 369 and 287 fs at tt, ss_hot and
ff_cold), ahead of the oscillator (186, 232 and 188 fs), whose locked phase noise is set by the bias
reference's flicker noise reaching the tank through the tail. Together with the removed pulses and the
100 fs reference they give 357, 474 and 370 fs, so at ss_hot, the worst corner, the fine-step term would
have to reach about 1.42 ps to miss the 1.5 ps row and about 0.88 ps to miss the 1.0 ps stretch row. A
model of LOCKED that steps at the reference rate, with the divided clocks computed from the oscillator's
phase instead of drawn edge by edge, is the way to a 20 ms run inside CI's time. If the term then misses
the stretch row, the fine bank's third tap at t1 cuts the phase per code by about four.

Logic on transistors does not fit the machine (open)
----------------------------------------------------

The power row asks for the whole IP on transistors, so the power bench was first built with a second
deck: the logic's synthesised netlist turned into kit cell instances from the kit's transistor-level
cell library, every flip-flop loaded with the recorded LOCKED state through .ic on its latch nodes, and
the inputs played from the trace. The netlist, synthesised by the stock flow's synth step in a hand run,
has 4,141 cells, 659 of them flip-flops, and 45,941 transistors, against the 1,500 cells of the plan.
With the corner header that signoff gives, each kit transistor is a subcircuit with its own model, and a
test of 50 and 200 dfrtp_1 flops grew from 0.80 to 3.1 GB, about 0.55 MB a transistor, so the whole
netlist needs about 25 GB on a 24 GB machine shared by several runs. The first whole run was stopped at
17.9 GB after 13 CPU-minutes of set-up, before its first time point. The kit's own ngspice library used
1.0 GB for the 200 flops but spent 181 s expanding them and 261 s in all for 2 ns, so the whole netlist
would take hours a run. The deck and its generator were dropped. The bench now takes the logic's power
from the kit's tt Liberty in OpenSTA, with every register's and input's activity and duty from one gating
period (2.048 us) of the logic bench's 125 MHz cold start in LOCKED, and adds the charge of the input
pins, which no cell of the netlist drives. It prints that beside the analog deck's figures as
power.estimate_mw and leaves power.total_mw unprinted, so the row stays open.

With that netlist the logic is well over its budget: 1.61 mA of cells (2.89 mW, 2.08 mW of it the
flip-flops' clock pins at 62.5 and 125 MHz) and 0.17 mA on its input pins, against 0.3 mA planned (power
bench, signoff sim of 8b5ac67, Liberty estimate). The analog deck draws 6.04 mA (schematic), so the
estimate of 14.07 mW meets the 20 mW row and misses the 12 mW stretch. Fewer flip-flops (the register
block's 29-bit data and 32-bit read registers, the 17-bit divider) or clock gating of the idle search and
preset counters would bring the logic back towards its budget; neither was tried.

Tracking logic too slow for 8 ns at the slow corner
---------------------------------------------------

The first run of the stock OpenROAD flow (sky130hd, slow corner ss_100C_1v60 with a 5% derate, clk_log at
8 ns) ended clock tree synthesis with -5.51 ns of setup slack and 108 failing endpoints, and was stopped
there. Cause: PRESET multiplied the count by its factor, added the fine code and took every sequencer
decision from the result in one cycle (13.3 ns after the flow's repair). Behind it, the measured fine
step's subtraction, sizes and division set-up took 10.4 ns, and the reference-domain trim move missed
the reference cycle by 0.90 ns after the clock tree. Attempt 2 registered the multiply, the new code and the
measured step's sizes, and computed both trim moves a cycle ahead: the clock tree stage then met the
reference domain, and the tracking step (event, window sum, dead band and code update in one cycle) led
at -1.88 ns, -2.27 ns after global routing. Attempt 3 registered the tracking events and the step
decision: routed and extracted, setup slack was -0.123 ns at the slow corner, on the trim move. Attempt 4
takes every trim step size both ways in parallel with the decision logic, which then only selects one:
setup slack 0.166 ns and hold slack 0.092 ns after routing, with no routing or antenna violation (a
`make flow` hand run of 3fcb570). The logic bench (29 cases), the unit testbench (262 checks) and the
reset test pass on the changed logic.


TSPC stages passing their clock when hot (mended)
-------------------------------------------------

The retime bench at ff, 1.71 V, 125 C (`make crossings`, schematic, cells as at d5025d6) counted 37
clk_log cycles after the supply ramp and after the lost reference, against 19 at every corner, and its
shortest clk_log cycle around a sync reset was 7.988 ns, so sync_cycle (at least 8 ns) was missed there.
clk_log had an 8 ns period, the period of div32. The same fault reached typical devices: the chain bench
(the CML divider on a 4 GHz tank, the five stages and the retimer, schematic, `signoff sim` of the cells
as at 008245e) read clk_log at 32 tank cycles at tt, 1.8 and 1.89 V, 125 C and at ff, 1.71 and 1.8 V,
125 C, and at 10.7 to 21.3 at ff, 1.89 V, 125 C, against 64 at every supply at ss, 125 C and at tt, 1.71 V.

Cause: a node dump of that run at ff, 1.89 V, 125 C showed it in div32 and div64. While clk is low with z
high, stack1 charges to vdd behind the off data PMOS. When clk rises and the stage keeps y high, z falls,
the data PMOS turns on, and stack1's charge lifts the floating x from 0.03 to 0.55 V. With x there the
evaluate pair drained y from 1.89 to 0.94 V in 1.6 ns, so z turned over within the 2 or 4 ns half and the
stage followed its clock. Leakage makes it worse with temperature and supply. div4 to div16 have halves
of 1 ns or less and held.

Attempt 1 put a weak keeper on y in every stage (a 0.42/1 um PMOS with its gate on z). It mended the retime
bench at that crossing and kept the div and retime rows at every corner, but the model bench's divider
deck at ff, 1.71 V, 125 C then found no operating point, because the keeper turns y and z into a latch,
and it was withdrawn.

Attempt 2 held x instead, with a half keeper in every stage: a 0.42/0.5 um NMOS from x to ground, gated
by a sense inverter on x (0.42 and 0.84 um). The chain bench then read 64 at all nine hot conditions, and
the retime and model benches met their rows at ff, 1.71 V, 125 C, but the keeper beat the pull-up pair at
2 GHz. In the div bench x stalled at 0.7 to 0.86 V, so div4 never toggled at ff_cold (cml_max_ghz 0) and
tspc_max_ghz fell to 2.625 at tt and ss_hot. Keepers of L = 2 and 4 um passed div4 at ff_cold but still
failed the lone stage at a 4.5 GHz clock there.

Attempt 3 replaced the keeper with a bleeder, a 0.42/1 um NMOS from x to ground gated by clk, in every
stage and in the retimer's reset counter. The chain held 64 and the div rows stayed (tspc_max_ghz 5.625,
4.688 and 6.375), but the retimer's counter then never ended its second sync reset at tt and ff_cold,
and the bleeder's channel charge pushed x below ground at each falling clock, so the largest terminal
voltage in the retime bench rose from 1.902 to 2.092 V at ff, 1.71 V, 125 C and from 1.947 to 2.10 V at
ss_hot, on the data PMOS of div64. A 0.42/0.5 um bleeder lost the counter's reset end at that crossing as
well.

Fix: the half keeper of attempt 2 with a 0.42/2 um NMOS, only in the stages whose clock runs at 600 MHz
or less (div16, div32 and div64, the cell tvn_tspc2_slow). div4 and div8 keep tvn_tspc2 unchanged, so
the div bench's figures do not move (tspc_max_ghz 5.062 at ss_hot, `signoff sim`). The results are in the
README's TSPC section. The retimer's reset counter, whose stages are built the same way, still ends rst
after 4.03 ns at ff, 1.71 V, 125 C against 8.0 to 8.5 ns elsewhere, so the reset there lasts 8 div2 cycles
instead of 16. No row misses on it, since sync_cycle holds there, and it was left as it is.

Retimer phase capture lost at ss, 1.71 V, -40 C (open)
-------------------------------------------------------

The model bench at ss, 1.71 V, -40 C (`make crossings`, schematic) stopped while it measured the
retimer's capture delay on its divider deck: the phase outputs made 1 rising edge in 11 ns, against at
least 3 needed, so cold_start, harmonic_flag and refloss_flag were not measured there. A node dump of
that deck showed the div4 hold latch failing. Its hold node rose only to 0.92 V in the 250 ps while the
latch is transparent and fell back after, so held4_b never changed, and phase1 never changed either.
At that crossing the latch's pass gate gives 70 uA at 0.9 V on the hold node against 38 uA from the
0.42/1 um keeper NMOS (96 against 23 uA at ss, 1.71 V, 125 C), so the node charges too slowly to pass
the storage inverter's threshold in time. With every keeper of the latches and flip-flops at L = 2 um
(hand run of the same deck), held4 followed div4 at every div2 cycle, but phase0 still missed its
captures, so the flip-flops fail there in some other way as well. The retime bench's own rows met at
that crossing, because none of them reads the phase capture. Not mended: the next step is a node dump
of the phase flip-flops with the longer keepers.

clk_out misses an edge in every reference cycle at ss, 1.71 V, -40 C (open)
---------------------------------------------------------------------------

The spur bench at ss, 1.71 V, -40 C (`make crossings`, schematic) stopped with 30 rising edges of
clk_out in the first reference period of the lock run, so ref_spur was not measured there. The tank
kept every cycle (0.85 V differential peak), but clk_out missed one to three edges just after each of
the first pulses, from 55 to about 80 ns. The bench reads the phase of every period from the first
pulse to find the settling, so it stops at the first short period, and we first took the misses for a
pull-in effect. A longer lock run at that crossing, with the drawn banks at the code nearest 4.0 GHz, the
reference buffer and segment A on every edge, showed clk_out carrying 31 edges in every reference cycle
of steady lock while the tank's phase held, so the output buffer drops a cycle in lock as well and
ref_spur fails there. The output buffer's margin at that swing and temperature is the next thing to
study.

fine_to_coarse at ss, 1.71 V, -40 C on the banks' schematics (open)
--------------------------------------------------------------------

The osc bench at ss, 1.71 V, -40 C (`make crossings`, banks' schematics) read fine_to_coarse 0.05003
against at most 0.05, with every other tuning row met. The same crossing on the merged extractions read
0.0461 (the recentring entry above), so this follows the banks in the loop (pending banks_in_loop).

Injection pulse too wide at ss, 1.71 V, -40 C (open)
----------------------------------------------------

The inj bench at ss, 1.71 V, -40 C (`make crossings`, schematic) read pulse_ps 66.5 against at most
60, with the gate peak at 1.015 of vdd and conduct_ps 49.6. The width is set by the slow rise of the
width node through a 1.42 um PMOS, which is slowest at that crossing, and the hand run of the present
driver had given 67.9 ps there (the pulse entry above). Its lock range there is 8.45 MHz on the high side (low side
29.1 MHz), so capture does not suffer, but the wider pulse takes more of the swing. Not mended.

The term now comes from a recorded make target instead of CI. make finestep holds the real logic on the
model in LOCKED for 20 ms at constant conditions and with the sample path drifting plus and minus 50 ps at
0.01 ps/us, with the detector's input noise from .noise (0.244 ps rms at tt) added to each decision, and
records every code change. The noise bench reads that record. At tt (make finestep of revision 4a4a85a,
model, doc/finestep_tt.txt) neither case changed the code in 20 ms, so the term there is 0 fs, and the
noise bench at tt with the record (revision 2bfc1ad, schematic) printed noise.jitter_ps = 0.357 ps. The ss_hot run was stopped unfinished for lack of time
and ff_cold was not run, so the entry stays open until both corners are recorded and the noise bench
prints noise.jitter_ps at every corner.
