Planner
=======

``seacdac plan`` proposes the capacitor weights of the CDAC and reports which output codes the SAR
search reaches with them. The redundancy is the one of Section 2.2 of "A 12-Bit 2.4 GS/s Four-Channel
Pipelined ADC with a Novel On-Chip Timing Mismatch Calibration": a second 16 beside the binary 16
lets the search recover when a larger weight comes out too large. The code is in
``src/seacdac/planner.py`` and its tests in ``tests/test_planner.py``. Every output below comes
from commit 68162cd.


Design
------

The planner works on weights in LSB of the converter. The input is the charge on the binary
capacitors and the terminating unit, which is 0 to 2^bits LSB by that definition. The redundant
weight sits at vrefn while the input is sampled, so it holds no input charge and adds range above
full scale instead.

The search is set-and-down and runs MSB first. Each step raises one capacitor, and the capacitor stays
up when the DAC level with it does not exceed the input. A redundant weight is tested right after the
binary weight it repeats. Bits count up by weight, and a redundant weight takes the index right after
that binary weight. For the 10-bit design this gives the following order.

.. list-table::
   :header-rows: 1

   * - Step
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
   * - Label
     - 512
     - 256
     - 128
     - 64
     - 32
     - 16
     - 16r
     - 8
     - 4
     - 2
     - 1
   * - Bit
     - b[10]
     - b[9]
     - b[8]
     - b[7]
     - b[6]
     - b[4]
     - b[5]
     - b[3]
     - b[2]
     - b[1]
     - b[0]

The output code is the sum of the weights that stayed up, rounded, and clipped to 0 and 2^bits - 1.
A code is missing when no input gives it. The credited sum is a staircase in the input, and each
tread begins where the input equals a subset sum of the weights that the search keeps whole. We
therefore walk the search on every subset sum (2^11 of them for 11 weights), which finds every tread
however short, and on a grid of 1/64 LSB as a check. A code that the grid finds and the subset sums
do not stops the planner with an error. The grid alone would lose a tread shorter than its step where
that tread straddles a rounding edge, and a test holds such a case.

For each step the report prints r_k = 1 + (sum of the later weights) - w_k with the actual weights.
While every r_k is 0 or more and the weights add up to full scale, no code is missing. The converse
does not hold, and r_k only explains a result. Nominally the four smallest steps and the 16r have
r_k = 0, and a mismatch draw makes some of them slightly negative. The gap that leaves is a small
fraction of an LSB, which rounding usually hides.


Proposal
--------

From a resolution and a redundancy budget R in LSB, the planner takes the binary weights and one
redundant weight R, tested right after the binary weight R. Every larger step then has r_k = R, and
the search reaches R - 1 LSB above full scale. A budget that is not a power of two is tested after the
smallest binary weight above it. ``make plan`` runs the proposal for the design.

``seacdac plan --unit-sigma 0.005 --offset-target-mv 1.3 --out design/sar10.plan.toml``::

   10-bit array of 11 capacitors (proposed for a redundancy of 16 LSB), input 0 to 1024 LSB, output codes 0 to 1023, search MSB first
   step  bit  label  weight   error    actual       r_k
      1   10    512     512      +0       512        16
      2    9    256     256      +0       256        16
      3    8    128     128      +0       128        16
      4    7     64      64      +0        64        16
      5    6     32      32      +0        32        16
      6    4     16      16      +0        16        16
      7    5    16r      16      +0        16         0
      8    3      8       8      +0         8         0
      9    2      4       4      +0         4         0
     10    1      2       2      +0         2         0
     11    0      1       1      +0         1         0
   least r_k: 0 at step 7 (16r)
   sum of the weights: 1039 LSB, where full scale needs 1023
   codes reached: 1024 of 1024
   missing codes: none
   input grid 0.015625 LSB and every subset sum; a code is missing when no input gives it after rounding and clipping to 0 and 1023
   yield: 100.0% of 1000 draws (unit sigma 0.005, seed 1) have no missing code; the worst draw misses 0
   plan written to design/sar10.plan.toml
   plot written to build/plots/plan.png

The Makefile passes 0.5 %, about twice the 0.228 % that the fit of ``seacdac match`` gives for one
2 µm by 2 µm unit (``doc/matching.rst``) and the 0.24 % that case 4 of the second review in
``doc/design_review.rst`` estimates by hand. ``seacdac size`` then judges the unit on the
measurement (``doc/sizing.rst``). The plot shows the
transfer of input to code with the missing codes marked, and r_k of each step.

The plan file holds the following. Its first line names ``seacdac plan`` as its generator, and
``seacdac size`` carries the steps into the ``[[weight]]`` tables of ``design/sar10.toml`` with their
bit, weight and label.

.. list-table::
   :header-rows: 1

   * - Table
     - Key
     - Meaning
   * - ``[plan]``
     - bits, redundancy_lsb
     - resolution, and the sum of the redundant weights in LSB
   * -
     - unit_sigma, draws, seed
     - the mismatch draws of the yield
   * -
     - grid_lsb
     - the input grid of the walk
   * -
     - yield
     - share of the draws with no missing code
   * - ``[comparator]``
     - pair_offset_target_mv
     - the input pair's offset sigma in mV that ``seacdac size`` sizes it for (Sizing, Input pair)
   * - ``[[step]]``, one per capacitor in search order
     - bit, weight, label, redundancy_lsb
     - bit index, nominal weight in LSB, label such as "16r", and r_k of the nominal weights


Yield
-----

Each capacitor of n units errs with a sigma of the unit sigma times sqrt(n), and the terminating unit
errs like one unit, all errors of a draw together. A draw's full scale is the drawn sum of the binary
capacitors and the terminating unit, and we express its weights in LSB of that full scale, as a
mapping does whose weights are calibrated in LSB of the input. We take 1000 draws with seed 1. At a
yield near 99 % that gives a standard error of about 0.3 %, and the walk takes a few seconds.

``seacdac plan --unit-sigma SIGMA`` for the proposal of 10 bits and 16 LSB:

.. list-table::
   :header-rows: 1

   * - Unit sigma
     - Yield over 1000 draws
     - Codes missed by the worst draw
   * - 0.24 %
     - 100.0 %
     - 0
   * - 0.5 %
     - 100.0 %
     - 0
   * - 1 %
     - 98.8 %
     - 10
   * - 2 %
     - 53.5 %
     - 65

The script of the design review credits the weights in nominal units instead, so each draw's gain
error moves its codes against the input as well. Over its own 1000 draws (seed 20240) it gives
100.0 %, 99.8 %, 71.9 % and 16.0 % at the same four sigmas
(``.venv/bin/python doc/review/missing_code_yield.py --draws 1000 --sigma 0.0024 0.005 0.01 0.02``).
The two agree at 0.5 %, and the code mapping must calibrate its weights in LSB of the
input for the planner's figures above 0.5 % to hold.


The examples of the paper
-------------------------

The paper's 9-bit binary array with the 128 at 134 misses the six codes that the paper names, and the
same six codes above the 256.

``seacdac plan --bits 9 --weights 1,2,4,8,16,32,64,128,256 --error 128=+6``::

   9-bit array of 9 capacitors (weights given), input 0 to 512 LSB, output codes 0 to 511, search MSB first
   step  bit  label  weight   error    actual       r_k
      1    8    256     256      +0       256         6
      2    7    128     128      +6       134        -6
      3    6     64      64      +0        64         0
      4    5     32      32      +0        32         0
      5    4     16      16      +0        16         0
      6    3      8       8      +0         8         0
      7    2      4       4      +0         4         0
      8    1      2       2      +0         2         0
      9    0      1       1      +0         1         0
   least r_k: -6 at step 2 (128)
   sum of the weights: 517 LSB, where full scale needs 511
   codes reached: 500 of 512
   missing codes (12): 128-133, 384-389
   input grid 0.015625 LSB and every subset sum; a code is missing when no input gives it after rounding and clipping to 0 and 511
   plot written to build/plots/plan.png

With the redundant 16 every code from 0 to 511 is reached, and stays reached for every single error of
up to 16 LSB in either direction on a weight above the five smallest. We try each error in steps of
0.25 LSB on the 256, 128, 64, 32 and 16, which is 639 cases. The 16 at -16 LSB is left out, as it is
no capacitor.

``seacdac plan --bits 9 --weights 1,2,4,8,16,16,32,64,128,256 --single-errors 16``::

   9-bit array of 10 capacitors (weights given), input 0 to 512 LSB, output codes 0 to 511, search MSB first
   step  bit  label  weight   error    actual       r_k
      1    9    256     256      +0       256        16
      2    8    128     128      +0       128        16
      3    7     64      64      +0        64        16
      4    6     32      32      +0        32        16
      5    4     16      16      +0        16        16
      6    5    16r      16      +0        16         0
      7    3      8       8      +0         8         0
      8    2      4       4      +0         4         0
      9    1      2       2      +0         2         0
     10    0      1       1      +0         1         0
   least r_k: 0 at step 6 (16r)
   sum of the weights: 527 LSB, where full scale needs 511
   codes reached: 512 of 512
   missing codes: none
   input grid 0.015625 LSB and every subset sum; a code is missing when no input gives it after rounding and clipping to 0 and 511
   single errors of up to +-16 LSB in steps of 0.25 LSB on 256, 128, 64, 32, 16: 639 cases, 639 reach every code
   plot written to build/plots/plan.png

The claim holds for one weight at a time. With the 256 at 240 and the 128 at 112 together, every r_k
is still 0 or more, but the weights add up to 495 LSB and the codes 496 to 511 are lost
(``seacdac plan --bits 9 --weights 1,2,4,8,16,16,32,64,128,256 --error 256=-16 --error 128=-16``).


Weights from a netlist
----------------------

``seacdac plan --from NETLIST`` reads the weights of a CDAC netlist. Until the CDAC template fixes its
own convention, the planner counts every sky130_fd_pr__cap_mim_m3_1 with one node on ``top``. Its other
node is b[i] or bottom[i] for bit i, or vss for the terminating unit, and its size is w times l times
mf times m in units of the smallest such capacitor. A capacitor with no node on ``top`` is a dummy.
``tests/cases/cdac4.spice`` is a 4-bit array with a redundant 2 in this convention.


Running time
------------

``.venv/bin/python tests/bench_planner.py`` times the walk of the 10-bit proposal over 1000 draws at
a unit sigma of 0.5 %. On this machine, shared with other jobs, three runs took 4.4 s, 2.3 s and
2.4 s.
