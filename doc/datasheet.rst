Turvane datasheet
=================

Turvane is an injection-locked clock multiplier for SKY130 at 1.8 V. It takes a 125 MHz reference and
makes a 4.0 GHz sampling clock for a data converter, with its own calibration, lock detection and
self-test.

The reference edge is turned into a pulse of 35 to 60 ps that briefly shorts an LC tank, so the
oscillator's 32nd harmonic locks to the reference. The tank is a shorted coplanar-strip line, modelled as
ten lumped cells, and it is tuned by where switched MIM capacitors sit along the line. The coarse bank
(62 units) sits at the open end and the fine bank (63 units of the same size) sits two cells from the
short, where a unit moves the frequency far less. A digital frequency-tracking loop keeps the
free-running frequency on 32 times the reference, so the pulses only trim the phase and never pull hard.
Every G reference cycles the logic leaves out one pulse, and a bang-bang detector reads the sign of the
drift over that free cycle on the divided clock. The logic runs from the oscillator divided by 64, so it
keeps running when the reference is lost.

After reset the logic searches the coarse code with injection off, counts the remaining frequency error
to set the fine code, then turns injection on, aligns the detector's sample edge and tracks. It asserts
lock once two monitor windows sum to 256 with the trim off its ends and the detector dithering. It flags a
lock on the 31st or 33rd harmonic, a lost reference and a calibration that cannot succeed.

Block diagram
-------------

.. image:: datasheet_blocks.png
   :alt: Turvane block diagram

Each analog block is one hand-written SPICE subcircuit in ``cells/``, and ``tvn_ilcm`` joins them. The
logic (``tvn_logic``) is synthesisable SystemVerilog on sky130_fd_sc_hd cells and reaches the analog
blocks through kit buffer cells.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - tvn_refbuf
     - Reference input buffer, delay-and-NOR pulse generator, and the pulse gates of both injection
       segments, retimed on the reference
   * - tvn_inj
     - NMOS switch across the tank in two segments (A always, B added in ACQUIRE when acquire_boost
       is set)
   * - tvn_core
     - Complementary cross-coupled pair with a PMOS tail at the top and a low-threshold NMOS pair
   * - tvn_line
     - Ten-cell lumped model of the coplanar-strip line (not a kit device)
   * - tvn_bank_coarse, tvn_bank_fine
     - Switched cap_mim_m3_1 banks at the open end (coarse, 5 bits) and at tap 2 (fine, 6 bits), drawn in
       Magic
   * - tvn_div2cml
     - CML divide-by-2 of the tank, AC-coupled, with its CMOS converter
   * - tvn_tspc2
     - TSPC divide-by-2 with reset, for div4 and div8
   * - tvn_tspc2_slow
     - The same stage with a half keeper on its input latch, for div16, div32 and div64 (clk_log)
   * - tvn_retime
     - Retimes the reference on div2, makes the sync reset and captures the divider phase
   * - tvn_samptrim
     - Sample-edge delay, 2 coarse bits of 62.5 ps and 6 fine bits of 1.5 ps
   * - tvn_bbpd
     - StrongARM detector and latch that sample div2 on the trimmed reference edge
   * - tvn_outbuf
     - CML-to-CMOS output buffer into 30 fF
   * - tvn_bias
     - VGS-over-R reference on low-threshold devices (see Bias below)

Pins
----

The IP's pins are the analog top's supply, reference and clock output, and the logic's reset, SPI port
and status outputs.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V ±5%
   * - vss
     - ground
     -
   * - ref_in
     - input
     - Reference clock, 122.5 to 127.5 MHz, CMOS levels
   * - clk_out
     - output
     - 32 times the reference (4.0 GHz at 125 MHz), CMOS levels, for a load of 30 fF
   * - rst_n
     - input
     - Reset of the logic, active low, asserted at once and released on clk_log
   * - spi_sclk, spi_csn, spi_mosi
     - input
     - SPI slave in mode 0, sampled on clk_log, so SCK runs at most at one eighth of clk_log
   * - spi_miso
     - output
     - SPI data out, low while spi_csn is high
   * - lock
     - output
     - High in LOCKED. It stays high while the reference is lost, which STATUS.ref_lost flags
   * - fail
     - output
     - High in FAIL, after calibration could not succeed

The nets below join ``tvn_ilcm`` and ``tvn_logic`` inside the IP. They are listed because the
testbenches drive and probe them.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Net
     - From, to
     - Function
   * - clk_log
     - analog, logic
     - Oscillator divided by 64 (62.5 MHz in lock), the logic's clock
   * - ref_buf (ref_clk in the logic)
     - analog, logic
     - Buffered reference, clock of the reference-domain part of the logic
   * - early
     - analog, logic
     - Detector decision, the sign of div2 at the sample edge
   * - phase[2:0]
     - analog, logic
     - div16, div8 and div4 captured on the retimed reference edge
   * - coarse[4:0], fine[5:0]
     - logic, analog
     - Bank codes. A higher code switches in more capacitance and lowers the frequency.
   * - trim[7:0]
     - logic, analog
     - Sample trim, 2 coarse bits over 6 fine bits
   * - inj_en, inj_boost
     - logic, analog
     - Pulse enables of segment A, and of segment B beside it
   * - sync_req
     - logic, analog
     - Resets the TSPC chain on the next retimed reference edge, which aligns clk_log to the reference

Registers
---------

The logic is configured and read through the SPI port, with a 40-bit frame of a read bit, a 7-bit
address and 32 data bits. The Registers document gives the frame, every field and its reset value, and
how the warm start and PRESET use them. The map is:

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 60

   * - Address
     - Register
     - Access
     - Use
   * - 0x00
     - CTRL
     - read, write
     - Enable and start the sequencer, warm start from stored codes, manual codes, injection off, freeze
   * - 0x01
     - STATUS
     - read
     - State, lock, fail, either wrong harmonic, reference lost
   * - 0x02
     - CODES
     - read, write
     - Live coarse, fine and trim codes on a read, stored codes on a write
   * - 0x03
     - COUNT
     - read
     - The last two monitor windows (256 together in lock)
   * - 0x04
     - FAILCODE
     - read
     - Why calibration failed (reference too low, too high, or ACQUIRE timed out twice)
   * - 0x05 to 0x08
     - GEARS0 to GEARS3
     - read, write
     - Acquire and track gears, search and PRESET windows, fine codes per coarse code and fine trim
       codes per coarse trim step

For example, a cold start is a write of 0x00000001 to CTRL.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply vdd (V)
     - 1.71
     - 1.8
     - 1.89
   * - Temperature (°C)
     - -40
     - 25
     - 125
   * - Reference frequency (MHz)
     - 122.5
     - 125
     - 127.5
   * - Load on clk_out (fF)
     -
     - 30
     -

Every sign-off row is judged at the three corners below. The line is not a kit device, so its Q at
4 GHz is a parameter of the corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 22 20

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - Resistors and MIMs
     - Line Q at 4 GHz
   * - tt
     - tt
     - 1.8
     - 25
     - typical
     - 11
   * - ss_hot
     - ss
     - 1.71
     - 125
     - high
     - 10
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low
     - 12

The ranges also allow two crossings that no corner covers: slow devices at 1.71 V and -40 °C, and fast
devices at 1.71 V and 125 °C. The bias rows are judged at -40 and 125 °C with 1.71 and 1.89 V at every
corner. A make target that runs each block's shortest bench at both crossings is not built yet, and the
pending list holds it with the hand runs made so far.

Bias
----

The specification names a constant-gm bias, and Turvane departs from it. We built the constant-gm loop
first. On standard devices its PMOS diode had no headroom at ss, 1.71 V and -40 °C, and the loop stayed
in its zero-current state. On low-threshold devices it started everywhere, but its current spread from
17 to 42 uA over the corners and crossings. That spread pushed the core to 3.9 mA and the tank's common
mode to 0.67 V at ff, 1.71 V and 125 °C, over the 0.65 V at which the injection switch still has enough
overdrive (hand runs on the schematic, design failures log).

The bias is therefore a VGS-over-R reference on low-threshold devices. Its unit current is one device's
VGS across a high-resistance poly resistor, and both fall with temperature and move the same way with
process, so the current holds far better than a constant-gm loop's 1/(mu R²). Its start-up copies the
loop's own current against a weak pull-down, so it lets go once the loop carries current at any corner.
In the clean-clone sign-off run of revision c68fe06 (schematic) the bias bench gave 19.5 to 28.4 uA over
every corner at -40 and 125 °C with 1.71 and 1.89 V, against the project's limits of 15 to 35 uA, and
reached 10 uA at most 862 ns into a 1 us supply ramp.

Results
-------

The tables below are generated from the sign-off run named in their captions. They hold every row of
the specification and every row that the project added, at every corner, with the limit, the figure and
whether it is met. A row on the pending list is marked pending where it misses, and the pending list gives
its best figure and its reason. Where a row is judged over several runs at a corner (temperatures and
supplies, or mismatch samples) the cell gives the worst of them, or their range for a row with two
limits.

The Source column says what the figure was simulated on:

- model: the real-number SystemVerilog model with the real logic, with every parameter measured on the
  transistor benches at the same corner (cold start and the flags), the logic's own bench, and the jitter
  estimate.
- schematic: transistor netlists with junction areas and estimated wire loads.
- extracted: the drawn banks' merged extraction, simulated alone or in the tank. The logic's timing rows
  come from its routed layout.

Jitter is an estimate from simulated sensitivities and .noise with a reference of 100 fs rms, because
ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter of a
noiseless run is never given as random jitter. Stretch rows are printed and gate nothing. The range_high
and cold_start rows are met on the banks' schematics and fail on the drawn banks (Tuning, below).

.. include:: datasheet_results.rst

Tuning
------

.. image:: datasheet_tuning.png
   :alt: Frequency against coarse code at fine 0, and the fine sweeps at coarse 1, 16 and 30

The left plot gives the frequency of every coarse code at fine 0, against the band of 3.92 to 4.08 GHz,
and the right plot gives each fine sweep as its change from fine 0. Coarse code 0 has no unit on and gives
the highest frequency. The curves come from the osc bench, and the plot's title names its run and whether
the banks were schematics or their extraction. Each code runs free from its own operating point with a 5 ps step, and its
frequency carries the correction for the trapezoidal rule's lag. The plot committed with this revision
comes from the osc bench alone at tt on revision 3c63696 (``signoff sim``), and ``make datasheet`` draws
all three corners of a sign-off run.

On the present tank, centred on the schematics, the drawn banks put the top of the band below 4.08 GHz at
tt, ss_hot and ff_cold, so range_high fails on them, and a cold start can't lock at 127.5 MHz there, nor at
125 MHz at ss_hot.

Lock transient
--------------

The loop bench's settling run starts two fine codes slower than the zero-error code with its first pulse
45 degrees early, and runs 2.6 us so that the logic can enter LOCKED and hold it in the track gear. Its
oscillator and dividers are fitted to transistor runs at the same corner, while the reference buffer,
sample trim, detector and injection gates are transistors and the logic runs in d_cosim.
``make datasheet`` plots its clk_out phase and fine code from the loop bench's run folder of a sign-off
run, with the run in the plot's title. The plot below is the tt settling run of the clean-clone CI run
of c8b50d1 (schematic banks).

.. image:: datasheet_lock.png
   :alt: Settling run at tt

Drawn banks
-----------

.. image:: tvn_bank_coarse.png
   :alt: Coarse bank layout

.. image:: tvn_bank_fine.png
   :alt: Fine bank layout

Both banks are drawn in Magic from the kit's device generators, and ``make pictures`` draws these views
from the built GDS. Every unit is the same cell, two cap_mim_m3_1 plates with a 16/0.15 NMOS switch
between them, 21 um wide on a 4.6 um pitch. Each bit's units stack in columns of their own, side by side,
so that every bit carries the same plate wiring per unit and the steps stay even.

Power
-----

The power bench of the whole IP in lock is not built yet, so no figure is given, and the power rows of
the results stay pending. The table holds the architecture's budget at tt until the bench replaces it.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Block
     - Budget (mA)
     - Simulated (mA)
   * - Core
     - 2.5
     - not yet simulated
   * - CML divider and its CMOS converter
     - 1.0
     - not yet simulated
   * - TSPC stages and retimer
     - 0.5
     - not yet simulated
   * - Output buffer
     - 1.2
     - not yet simulated
   * - Reference buffer, trim, injection drive, detector
     - 0.35
     - not yet simulated
   * - Bias
     - 0.15
     - not yet simulated
   * - Logic
     - 0.3
     - not yet simulated
   * - Whole IP
     - 6.0 (10.8 mW)
     - not yet simulated

Area
----

Area is reported and is never binding. Only the banks are drawn so far, and the other analog blocks are
schematics, so their area is not known yet. The logic's area comes from the OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area (um²)
     - Run
   * - tvn_bank_coarse
     - 22,886
     - clean-clone sign-off run of revision e7ff2ab, drawn bank
   * - tvn_bank_fine
     - 31,204
     - clean-clone sign-off run of revision e7ff2ab, drawn bank
   * - tvn_logic
     - not yet measured
     - the OpenROAD flow of the logic gives it once that flow is built
