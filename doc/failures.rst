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
