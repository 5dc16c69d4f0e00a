Code mapping
============

The CDAC's capacitors are not exactly binary, and its redundant 16 lets the search recover from a
weight that came out too large. Two rules turn the capacitors that are up into a number. The
conversion mapping turns the decisions of one conversion into the converter's output code, and it
holds no state. The traversal drives the CDAC as a DAC whose code moves, as the delay line of Section
2.2 of "A 12-Bit 2.4 GS/s Four-Channel Pipelined ADC with a Novel On-Chip Timing Mismatch
Calibration" is driven, and there the slope of the code decides how the code is encoded. We keep the
two apart, because a slope rule in the conversion mapping makes one conversion's code depend on the
one before (case 2 of the second review in ``doc/design_review.rst``).

The conversion mapping is ``seacdac map`` in ``src/seacdac/mapping.py``. The traversal is
``seacdac traverse`` in ``src/seacdac/traversal.py``, with its tests in ``tests/test_traversal.py``.
The capacitors, their bit indices and the search order are those of ``doc/planner.rst``.


Conversion mapping
------------------

A conversion runs the set-and-down search over the 11 capacitors, MSB first. A capacitor stays up
when the DAC level with it does not exceed the input. The mapping reads the 11 decisions through the
bit-index table of ``design/sar10.toml`` and adds the calibrated weights of the capacitors that stayed
up. It rounds the sum to the nearest code, half a code up, and clips it to 0 and 1023. A rounded sum
above 1023 sets the over-range flag.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Signal
     - Width
     - Meaning
   * - raw word
     - 11 bits
     - decision of each capacitor, b[i] high when capacitor i stayed up (b[4] is the 16, b[5] the
       16r, b[10] the 512)
   * - weights
     - 11 numbers
     - calibrated weight of each capacitor in LSB of the sampled full scale, nominal or measured
   * - code
     - 10 bits
     - the rounded sum, clipped to 0 and 1023
   * - over-range
     - 1 bit
     - high when the rounded sum exceeds 1023

The calibrated weights are in LSB of the sampled full scale, which is the charge of the 1024 binary
units and the terminating unit. The planner judges its mismatch draws with weights in that unit, so
its yield holds for this mapping. A full-scale input sums to 1024, and inputs up to 15 LSB above full
scale sum to at most 1039, so both clip to 1023 with the flag set. The search never gives a sum
below 0, and the clip at 0 only guards a corrupt word.

The mapping holds no state between conversions. A SAR conversion has no memory, and its input may
jump either way from one sample to the next. The decisions of one conversion already fix its code,
so a mapping that also looked at the previous conversion could only make that code wrong. The
Verilog-A view is a stateless quantizer as well, and it could not follow a mapping with memory.


Traversal
---------

A traversal drives the CDAC as a DAC. A code c from 0 to 2^bits - 1 moves up or down over time, and
the DAC level is the sum of the actual weights of the capacitors that the code raises. The paper's
9-bit array has the weights 1, 2, 4, 8, 16, 16r, 32, 64, 128 and 256, and the design has the same
array with a 512 above it. We follow the paper's three steps.

1. The code range is split into intervals of 16, the redundant weight. The interval code is c // 16,
   so the paper's 9-bit code has 32 intervals and the design's 10-bit code has 64.
2. The slope of the interval code is its change from the previous code to the current one. It
   rises, falls or stays the same.
3. The slope decides whether the two 16s stand for a 32, which means choosing between two
   encodings of the code.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Encoding
     - Capacitors raised
     - Use
   * - binary
     - the binary capacitors of c, the 16r down
     - every code, and the only encoding for c below 16
   * - paired
     - the binary capacitors of c - 16, and the 16r
     - codes of 16 and above

Both encodings give code c the nominal level c. Where the 16 bit of c is clear, the subtraction
borrows, so the 16 and the 16r together stand for the 32 and for any larger binary capacitor that the
borrow passes. At code 128, for example, the paired encoding raises 64, 32, 16 and 16r in place of the
128. Where the 16 bit is set, the 16r merely stands in for the 16.

The paper leaves two things open: which slope takes which encoding, and what happens while the
interval code stays the same. Our rule is this.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Slope of the interval code
     - Encoding
   * - rises
     - paired
   * - falls
     - binary
   * - stays the same
     - the encoding of the previous code
   * - first code of a traversal
     - paired when the traversal rises, binary when it falls

The assignment follows from the use that the paper makes of the DAC, a calibration loop that steps
the code by one towards a target level. With the 128 at 134, levels 128 to 133 come only from codes
128 to 133 in the paired encoding. A loop that climbs into interval 8 enters it paired and stops on
its target. A loop that comes down through interval 8 in the binary encoding overshoots to 127, turns,
and enters the interval again from below, paired. With the opposite assignment a loop from below
enters interval 8 in the binary encoding at level 134, turns down to 127 and back up to 134, and never
reaches 128 to 133.

A rising traversal therefore holds the paired encoding from code 16 on, and a falling traversal holds
the binary encoding throughout. The rule chooses between the two only when the code turns.


What a traversal reaches
~~~~~~~~~~~~~~~~~~~~~~~~

A level L from 0 to 2^bits - 1 is reached when some code's DAC level, rounded to the nearest LSB,
half an LSB up, equals L. This is the planner's definition of a missing code, applied to the DAC
level instead of the credited sum of a conversion. A step goes the wrong way when the level falls as
a rising traversal's code rises, or rises as a falling traversal's code falls.

With nominal weights each direction gives each code its own level. With an erred weight, neither
direction alone can be monotonic and reach every level, whatever rule picks the encodings. A
monotonic traversal that reaches all 512 levels of the 9-bit array with its 512 codes must give each
code exactly its own level, so code 511 must give 511. Every encoding of 511 whose nominal level is
511 raises the 128, because the capacitors without it add up to 399, and with the 128 at 134 it gives
517. The rising and the falling traversal each miss some levels and each have a step that goes the
wrong way, and together they reach every level. The paper shows one transfer characteristic in Figure
6, says that the algorithm adjusts the DAC output by the direction in which the code changes, and
that the output covers 0 to 511. We read that coverage as the rising and the falling traversal
together, which is what a loop that turns uses.
