Registers
=========

The logic is configured and read through an SPI slave that runs on clk_log, so it works without a
reference. SCK, CSN and MOSI pass two-flop synchronizers and are sampled on clk_log, which limits SCK to
one eighth of clk_log (7.8 MHz at 62.5 MHz) in mode 0. A frame is 40 bits, MSB first, with CSN low
throughout: a read bit (1 to read), a 7-bit address and 32 data bits. MISO carries the addressed register
during the data bits of every frame, so a write returns the previous content, and it is low while CSN is
high.

For example, a cold start is a write of 0x00000001 to CTRL. A warm start writes the stored codes to CODES
and then 0x00000005 to CTRL.

Address map
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 66

   * - Address
     - Register
     - Access
     - Contents
   * - 0x00
     - CTRL
     - read, write
     - enable, start, warm start, manual codes, injection off, freeze
   * - 0x01
     - STATUS
     - read
     - state, lock, fail, wrong harmonic, reference lost
   * - 0x02
     - CODES
     - read, write
     - coarse, fine and trim (live codes on a read, stored codes on a write)
   * - 0x03
     - COUNT
     - read
     - the last two monitor windows
   * - 0x04
     - FAILCODE
     - read
     - why calibration failed
   * - 0x05
     - GEARS0
     - read, write
     - acquire gear
   * - 0x06
     - GEARS1
     - read, write
     - track gear
   * - 0x07
     - GEARS2
     - read, write
     - search and preset windows, ACQUIRE timeout
   * - 0x08
     - GEARS3
     - read, write
     - conversion factors

Other addresses read as zero and ignore writes. Bits not listed below read as zero.

Fields
------

.. list-table::
   :header-rows: 1
   :widths: 12 10 20 10 48

   * - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - CTRL
     - 0
     - enable
     - 0
     - The sequencer runs. While it is clear the logic holds START with coarse 16, fine 32 and
       injection off.
   * - CTRL
     - 1
     - start
     - 0
     - Writing 1 restarts the sequence from START and clears FAIL, FAILCODE and the harmonic flags.
       It reads as 0.
   * - CTRL
     - 2
     - warm_start
     - 0
     - START loads the stored codes and enters ACQUIRE at once, instead of waiting 0.5 us and searching.
   * - CTRL
     - 3
     - manual
     - 0
     - With enable, the logic holds START and drives the stored codes, with injection on every
       reference cycle.
   * - CTRL
     - 4
     - inject_off
     - 0
     - Injection stays off in every state.
   * - CTRL
     - 5
     - freeze
     - 0
     - The sequencer and the codes hold. The monitors, the alignment and the registers keep running.
   * - STATUS
     - 2:0
     - state
     - 0
     - START 0, SEARCH 1, PRESET 2, ACQUIRE 3, LOCKED 4, FAIL 5
   * - STATUS
     - 3
     - lock
     - 0
     - The state is LOCKED (also the lock pin), and it stays high while ref_lost is set.
   * - STATUS
     - 4
     - fail
     - 0
     - The state is FAIL (also the fail pin).
   * - STATUS
     - 5
     - harmonic_low
     - 0
     - A window read 131 to 134 (the 31st harmonic) in ACQUIRE or LOCKED. Held until the next start.
   * - STATUS
     - 6
     - harmonic_high
     - 0
     - A window read 122 to 125 (the 33rd harmonic) in ACQUIRE or LOCKED. Held until the next start.
   * - STATUS
     - 7
     - ref_lost
     - 0
     - No reference toggle arrived in the last 8 clk_log cycles.
   * - CODES
     - 4:0
     - coarse
     - 16
     - Coarse code. A higher code switches in more capacitance and lowers the frequency.
   * - CODES
     - 13:8
     - fine
     - 32
     - Fine code, with the same sense.
   * - CODES
     - 23:16
     - trim
     - 128
     - Sample trim, 2 coarse bits over 6 fine bits. A read gives the live trim, which is 0 until
       ACQUIRE or manual codes load it.
   * - COUNT
     - 8:0
     - window_latest
     - 0
     - Reference edges in the last window of 64 clk_log cycles (128 in lock).
   * - COUNT
     - 24:16
     - window_previous
     - 0
     - The window before it.
   * - FAILCODE
     - 1:0
     - failcode
     - 0
     - 0 none, 1 the second search ended at coarse 31 with the oscillator still fast (reference too
       low), 2 it ended at coarse 0 with the oscillator still slow (reference too high), 3 ACQUIRE
       timed out twice
   * - GEARS0
     - 8:0
     - acquire_period
     - 8
     - G of the acquire gear, the reference cycles from one gate to the next (at least acquire_skip plus 4,
       lower values act as that)
   * - GEARS0
     - 17:9
     - acquire_depth
     - 2
     - M of the acquire gear, gated decisions summed per fine step decision
   * - GEARS0
     - 26:18
     - acquire_band
     - 1
     - Dead band of the acquire gear. A sum must exceed it to step.
   * - GEARS0
     - 28:27
     - acquire_skip
     - 2
     - Pulses removed in a row at each gate of the acquire gear (1 to 3, 0 acts as 1). Two pulses
       double the drift that a gated sample sees, which the trim's dither step needs at ss_hot.
   * - GEARS0
     - 29
     - acquire_boost
     - 0
     - The second injection segment pulses in ACQUIRE. Off by default: with both segments the gated
       samples read the tank's recovery from the stronger pulse, and tracking walked past the
       zero-error code.
   * - GEARS1
     - 8:0
     - track_period
     - 256
     - G of the track gear
   * - GEARS1
     - 17:9
     - track_depth
     - 256
     - M of the track gear
   * - GEARS1
     - 26:18
     - track_band
     - 64
     - Dead band of the track gear
   * - GEARS1
     - 28:27
     - track_skip
     - 1
     - Pulses removed in a row at each gate of the track gear
   * - GEARS2
     - 8:0
     - search_cycles
     - 64
     - Reference cycles counted for each bit of the coarse search (3.9 MHz a count)
   * - GEARS2
     - 17:9
     - preset_cycles
     - 256
     - Reference cycles in each PRESET count (0.98 MHz a count)
   * - GEARS2
     - 25:18
     - acquire_timeout
     - 8
     - Monitor windows that ACQUIRE may last before it returns to SEARCH
   * - GEARS3
     - 5:0
     - fine_per_coarse
     - 39
     - Fine codes in one coarse code, used at the fine-to-coarse handover
   * - GEARS3
     - 13:8
     - trim_fine_per_coarse
     - 42
     - Fine trim codes in one coarse trim step, set from the trim bench
   * - GEARS3
     - 21:16
     - preset_factor
     - 24
     - Fine codes per PRESET count in sixteenths for the first PRESET move (24 is 1.5 fine codes for
       a 0.98 MHz count at a 0.65 MHz fine step). Later moves use the factor that PRESET measures.

Use
---

GEARS and CODES reach the reference-clocked part of the logic without synchronizers, so they are written
while enable is clear, or before the warm start that uses them. CTRL bits and the STATUS fields cross
through synchronizers and can change at any time.

The window counts are read from a Gray counter on the reference. In lock two successive windows sum to
exactly 256, and the lock detector accepts 255 to 257 because a reference edge that sits on the sampling
instant can resolve either way at each end of the pair. Over the same two windows the retimed divider
phase must stay within one divide-by-2 cycle of where it started, because a pair count cannot see an
output that slips by less than one reference cycle (32 output cycles) in a pair. This drift is kept
inside the logic and has no field. The windows restart when ACQUIRE begins and 12 clk_log cycles after
LOCKED raises the sync request, because the sync moves clk_log by up to two reference cycles.

PRESET uses preset_factor only for its first move, because the fine step varies with the coarse code and
the corner. It counts at fine 32, moves the fine code by the count times preset_factor and counts again.
The fine codes moved over the change in count then give its own factor, in sixteenths, which the next
move uses. A change of less than two counts, or of the wrong sign, keeps the factor it has. PRESET stops
when a count is within one or a move is within one fine code, and after three moves at most, so it takes
one to four counts of about 2.3 us each at 125 MHz and lands within about one count of the zero error.
For example, with the ss_hot figures of the model bench a cold start at 125 MHz counts 13 at coarse 6 and
fine 32 and moves 20 codes, where a fine code is 1.09 MHz. The next count reads -8, so the measured
factor is 15 sixteenths, the second move of 7 codes reaches fine 45, and the third count of -1 sets fine
44 (logic bench built with the figures of the model bench hand run at ss_hot, model). A move that would
leave the fine range on preset_factor goes to the end of the range and counts there first, while a move
past the range on the measured factor moves the coarse code by one and starts again at fine 32. The
measured factor has no field and is reloaded from preset_factor at every PRESET.
