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
scale sum to at most 1039, so both clip to 1023 with the flag set. Positive weights never sum below
0, and a sum below 0 would clip to 0 without the flag.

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

The paper leaves open which slope takes which encoding, and what happens while the interval code
stays the same. Our rule fixes both.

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
reaches 128 to 133. ``tests/test_traversal.py`` runs such a loop to every level from 0 to 511, from
code 0 and from code 511, under both assignments.

A rising traversal therefore holds the paired encoding from code 16 on, and a falling traversal holds
the binary encoding throughout. The rule chooses between the two only when the code turns.


What a traversal reaches
~~~~~~~~~~~~~~~~~~~~~~~~

A level L from 0 to 2^bits - 1 is reached when some code's DAC level, rounded to the nearest LSB,
half an LSB up, equals L. This is the planner's definition of a missing code, applied to the DAC
level instead of the credited sum of a conversion. A step goes the wrong way when the level falls as
a rising traversal's code rises, or rises as a falling traversal's code falls.

With nominal weights each direction gives each code its own level. With the 128 at 134, neither
direction alone can be monotonic and reach every level, whatever rule picks the encodings. A
monotonic traversal that reaches all 512 levels of the 9-bit array with its 512 codes must give each
code exactly its own level, so code 511 must give 511. Every encoding of 511 whose nominal level is
511 raises the 128, because the capacitors without it add up to 399, and with the 128 at 134 it gives
517. Nor can either direction be monotonic. Codes 144 to 255 raise the 128 in either encoding and
codes 272 to 383 in neither, so each direction falls by 5 LSB somewhere between codes 255 and 272.
The rising and the falling traversal each miss some levels and each have a step that goes the wrong
way, and together they reach every level. The paper's text says that the algorithm adjusts the DAC
output by the direction in which the code changes, and that the output in its Figure 6 covers 0 to
511, but not whether each direction alone does. We read that coverage as the rising and the falling
traversal together, which is what a loop that turns uses.


The command
~~~~~~~~~~~

``seacdac traverse`` runs the rule on the design's capacitors, from the ``[[weight]]`` tables of
``design/sar10.toml``, or on a list given with ``--weights``. ``--error`` puts an error on a weight,
as in ``seacdac plan``. For each direction the report gives the range of levels, the levels not
reached and every wrong-way step, and then whether the two directions together reach every level.
A missing or garbled weight list or design file stops the command before it writes anything.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option or output
     - Content
   * - ``--codes FIRST:LAST``
     - each code of the range in both directions, as in the tables below
   * - ``--rule binary``
     - every code in binary in both directions, for comparison
   * - ``--single-errors LSB``
     - every single error up to that size on each weight that the search tests before the 16r, in
       steps of ``--error-step``
   * - ``build/traverse/levels.csv``
     - the encoding and the level of every code in both directions
   * - ``build/plots/traverse.png``
     - both transfers, the codes around the first level that a direction misses, and the level less
       the code


The 128 at 134
--------------

Every output in this section and the next comes from commit 49f6d6a.

``seacdac traverse --weights 1,2,4,8,16,16,32,64,128,256 --error 128=+6``::

   9-bit traversal of 10 capacitors (weights given), codes 0 to 511 in 32 intervals of 16, rule: interval slope
   step  bit  label  weight   error    actual
      1    9    256     256      +0       256
      2    8    128     128      +6       134
      3    7     64      64      +0        64
      4    6     32      32      +0        32
      5    4     16      16      +0        16
      6    5    16r      16      +0        16
      7    3      8       8      +0         8
      8    2      4       4      +0         4
      9    1      2       2      +0         2
     10    0      1       1      +0         1
   rising, codes 0 to 511: levels 0 to 517, 16 codes binary, 496 codes paired
     levels not reached (12): 144-149, 400-405
     wrong-way steps (1), the largest 5 LSB from code 271 to 272:
       code 271 to 272: level 277 to 272
   falling, codes 511 to 0: levels 517 to 0, 512 codes binary
     levels not reached (12): 128-133, 384-389
     wrong-way steps (1), the largest 5 LSB from code 256 to 255:
       code 256 to 255: level 256 to 261
   rising and falling together: every level from 0 to 511 reached
   a level is reached when some code's level rounds to it; a wrong-way step moves the level against the code
   levels of every code written to build/traverse/levels.csv
   plot written to build/plots/traverse.png

The rising traversal misses the levels 144 to 149 and 400 to 405, and the falling traversal misses
128 to 133 and 384 to 389. Together they reach every level from 0 to 511, which is the coverage of
the paper's Figure 6. Each direction has one wrong-way step of 5 LSB where the 256 takes over from
the 128. With ``--rule binary`` both directions miss 128 to 133 and 384 to 389, the codes that the
planner finds missing in the paper's binary array. The design's array with the 128 at 134
(``seacdac traverse --error 128=+6``) misses the same six levels in every quarter of its range, in
each direction, and reaches every level from 0 to 1023 with both directions together.

``--codes 112:160`` prints the codes around the first gap. Rising, interval 7 is paired and the 16r
stands in for the 16. At code 128 the interval code rises to 8, and the 64, 32, 16 and 16r stand for
the 128, so the levels 128 to 143 are exact. At code 144 the interval code rises to 9, the 128 comes
up again, and the level jumps from 143 to 150.

.. table:: The rising traversal with the 128 at 134, codes 112 to 160

   ====  ========  =====  ==============  ====================  =====
   Code  Interval  Slope  Two 16s for 32  Capacitors raised     Level
   ====  ========  =====  ==============  ====================  =====
   112   7         rises  16r for 16      64 32 16r             112
   113   7         same   16r for 16      64 32 16r 1           113
   114   7         same   16r for 16      64 32 16r 2           114
   115   7         same   16r for 16      64 32 16r 2 1         115
   116   7         same   16r for 16      64 32 16r 4           116
   117   7         same   16r for 16      64 32 16r 4 1         117
   118   7         same   16r for 16      64 32 16r 4 2         118
   119   7         same   16r for 16      64 32 16r 4 2 1       119
   120   7         same   16r for 16      64 32 16r 8           120
   121   7         same   16r for 16      64 32 16r 8 1         121
   122   7         same   16r for 16      64 32 16r 8 2         122
   123   7         same   16r for 16      64 32 16r 8 2 1       123
   124   7         same   16r for 16      64 32 16r 8 4         124
   125   7         same   16r for 16      64 32 16r 8 4 1       125
   126   7         same   16r for 16      64 32 16r 8 4 2       126
   127   7         same   16r for 16      64 32 16r 8 4 2 1     127
   128   8         rises  yes             64 32 16 16r          128
   129   8         same   yes             64 32 16 16r 1        129
   130   8         same   yes             64 32 16 16r 2        130
   131   8         same   yes             64 32 16 16r 2 1      131
   132   8         same   yes             64 32 16 16r 4        132
   133   8         same   yes             64 32 16 16r 4 1      133
   134   8         same   yes             64 32 16 16r 4 2      134
   135   8         same   yes             64 32 16 16r 4 2 1    135
   136   8         same   yes             64 32 16 16r 8        136
   137   8         same   yes             64 32 16 16r 8 1      137
   138   8         same   yes             64 32 16 16r 8 2      138
   139   8         same   yes             64 32 16 16r 8 2 1    139
   140   8         same   yes             64 32 16 16r 8 4      140
   141   8         same   yes             64 32 16 16r 8 4 1    141
   142   8         same   yes             64 32 16 16r 8 4 2    142
   143   8         same   yes             64 32 16 16r 8 4 2 1  143
   144   9         rises  16r for 16      128 16r               150
   145   9         same   16r for 16      128 16r 1             151
   146   9         same   16r for 16      128 16r 2             152
   147   9         same   16r for 16      128 16r 2 1           153
   148   9         same   16r for 16      128 16r 4             154
   149   9         same   16r for 16      128 16r 4 1           155
   150   9         same   16r for 16      128 16r 4 2           156
   151   9         same   16r for 16      128 16r 4 2 1         157
   152   9         same   16r for 16      128 16r 8             158
   153   9         same   16r for 16      128 16r 8 1           159
   154   9         same   16r for 16      128 16r 8 2           160
   155   9         same   16r for 16      128 16r 8 2 1         161
   156   9         same   16r for 16      128 16r 8 4           162
   157   9         same   16r for 16      128 16r 8 4 1         163
   158   9         same   16r for 16      128 16r 8 4 2         164
   159   9         same   16r for 16      128 16r 8 4 2 1       165
   160   10        rises  yes             128 16 16r            166
   ====  ========  =====  ==============  ====================  =====

Falling, the code comes down through interval 9 and 8 in the binary encoding with the 128 up, at
levels 6 above the code, and falls from 134 to 127 as it leaves interval 8.

.. table:: The falling traversal with the 128 at 134, codes 112 to 160

   ====  ========  =====  ==============  =================  =====
   Code  Interval  Slope  Two 16s for 32  Capacitors raised  Level
   ====  ========  =====  ==============  =================  =====
   160   10        same   no              128 32             166
   159   9         falls  no              128 16 8 4 2 1     165
   158   9         same   no              128 16 8 4 2       164
   157   9         same   no              128 16 8 4 1       163
   156   9         same   no              128 16 8 4         162
   155   9         same   no              128 16 8 2 1       161
   154   9         same   no              128 16 8 2         160
   153   9         same   no              128 16 8 1         159
   152   9         same   no              128 16 8           158
   151   9         same   no              128 16 4 2 1       157
   150   9         same   no              128 16 4 2         156
   149   9         same   no              128 16 4 1         155
   148   9         same   no              128 16 4           154
   147   9         same   no              128 16 2 1         153
   146   9         same   no              128 16 2           152
   145   9         same   no              128 16 1           151
   144   9         same   no              128 16             150
   143   8         falls  no              128 8 4 2 1        149
   142   8         same   no              128 8 4 2          148
   141   8         same   no              128 8 4 1          147
   140   8         same   no              128 8 4            146
   139   8         same   no              128 8 2 1          145
   138   8         same   no              128 8 2            144
   137   8         same   no              128 8 1            143
   136   8         same   no              128 8              142
   135   8         same   no              128 4 2 1          141
   134   8         same   no              128 4 2            140
   133   8         same   no              128 4 1            139
   132   8         same   no              128 4              138
   131   8         same   no              128 2 1            137
   130   8         same   no              128 2              136
   129   8         same   no              128 1              135
   128   8         same   no              128                134
   127   7         falls  no              64 32 16 8 4 2 1   127
   126   7         same   no              64 32 16 8 4 2     126
   125   7         same   no              64 32 16 8 4 1     125
   124   7         same   no              64 32 16 8 4       124
   123   7         same   no              64 32 16 8 2 1     123
   122   7         same   no              64 32 16 8 2       122
   121   7         same   no              64 32 16 8 1       121
   120   7         same   no              64 32 16 8         120
   119   7         same   no              64 32 16 4 2 1     119
   118   7         same   no              64 32 16 4 2       118
   117   7         same   no              64 32 16 4 1       117
   116   7         same   no              64 32 16 4         116
   115   7         same   no              64 32 16 2 1       115
   114   7         same   no              64 32 16 2         114
   113   7         same   no              64 32 16 1         113
   112   7         same   no              64 32 16           112
   ====  ========  =====  ==============  =================  =====

The plot ``build/plots/traverse.png`` of the same command shows both transfers over the whole range,
the codes 112 to 160 with the levels not reached marked, and the level less the code, which is 6 LSB
wherever the 128 is up.


Conversions at 134
~~~~~~~~~~~~~~~~~~

The conversion mapping of the same error on the design's 11 capacitors has no slope and no gap. We
take the calibrated weights in LSB of the sampled full scale, with the 128 at 134 and every other
weight at its nominal value, and convert the inputs 130, 150, 120 and 131 LSB in that order. The
decisions are in search order, 512 first, with 1 for a capacitor that stayed up, and the kept weights
name the 16r as such.

.. table:: Conversions with the 128 at 134, in this order

   ===========  ===========  ================  ===  ====
   Input (LSB)  Decisions    Kept weights      Sum  Code
   ===========  ===========  ================  ===  ====
   130          00011110010  64 32 16 16r 2    130  130
   150          00100100000  134 16            150  150
   120          00011101000  64 32 16 8        120  120
   131          00011110011  64 32 16 16r 2 1  131  131
   ===========  ===========  ================  ===  ====

Each row depends on its own input only, so the codes are the same in any order of the four inputs.
The set-and-down search of ``src/seacdac/planner.py`` made the table, and ``tests/test_traversal.py``
holds it to that search and runs the four inputs in all 24 orders. Had the 130 come right after the
150, the slope rule of case 2 of the second review would have credited the same decisions as 114.


Single errors
-------------

The paper claims full coverage of 0 to 511 while the five smallest weights stay proportional and no
other weight errs by more than 16. As the planner does for the SAR search, we try every single error
from -16 to +16 LSB in steps of 0.25 LSB on the 256, 128, 64, 32 and 16, the weights that the search
tests before the 16r. We count the cases in which the rising and the falling traversal together reach
every level. The 16 at -16 is left out, as it is no capacitor.

``seacdac traverse --weights 1,2,4,8,16,16,32,64,128,256 --single-errors 16``, after the report of the
nominal weights::

   single errors of up to +-16 LSB in steps of 0.25 LSB on 256, 128, 64, 32, 16: 639 cases
     every level reached by rising and falling together in 391, by rising alone in 15, by falling alone in 15
     no wrong-way step rising in 100, falling in 100
     worst case 256 at -16: 16 levels not reached together
     cases where the claim does not hold, levels not reached together (248):
       256 at -16: 496-511
       256 at -15.75: 496-511
       256 at -15.5: 497-511
       ...
       32 at -1.25: 511
       32 at -1: 511
       32 at -0.75: 511
   levels of every code written to build/traverse/levels.csv
   plot written to build/plots/traverse.png

``seacdac traverse --single-errors 16`` does the same on the design.

.. list-table::
   :header-rows: 1

   * - Array
     - Cases
     - Every level, both directions together
     - Every level, rising alone
     - Every level, falling alone
     - No wrong-way step, rising and falling
   * - the paper's 9 bits
     - 639
     - 391
     - 15
     - 15
     - 100 and 100
   * - the design's 10 bits
     - 767
     - 457
     - 18
     - 18
     - 108 and 108

The claim does not hold for the traversal in 248 cases of the paper's array and 310 of the design's,
which are every error from -0.75 to -16 LSB on a weight of 32 or more. Both encodings give the top code its
nominal level, and both raise that weight for the top code, so the top code's level is short by the
error. The levels above it, rounded, are out of reach of every code in either direction, from 511
alone at -0.75 LSB to 496 to 511 at -16 LSB in the paper's array. The SAR search does not lose them,
because it picks its capacitors by the input, and the 16r gives it 16 LSB of range above the top
code. Errors on the 16 all
hold, because the paired encoding of the top code uses the 16r in its place. Each direction alone
reaches every level only for errors of -0.5, -0.25 and +0.25 LSB, which rounding hides.


Listed misses
-------------

The tests keep every case that fails as a strict expected failure with its reason.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Test in ``tests/test_traversal.py``
     - Cases
     - Reason
   * - ``test_each_direction_alone_reaches_every_level_with_the_128_at_134``
     - rising, falling
     - no rule that picks an encoding of nominal level c can do it, as shown above
   * - ``test_each_direction_is_monotonic_with_the_128_at_134``
     - rising, falling
     - codes 144 to 255 raise the 128 in either encoding and codes 272 to 383 in neither
   * - ``test_listed_miss_single_error_reaches_every_level``
     - 248 of the paper's array, 310 of the design's
     - the top levels are out of reach when a weight of 32 or more is 0.75 LSB or more low
