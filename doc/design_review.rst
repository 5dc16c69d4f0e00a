Design review
=============

seacdac sizes the redundant CDAC and the comparator of a 10-bit, 3.3 V, 200 kS/s SAR ADC on SKY130's
thick-oxide devices and proves them in ngspice and in layout. This document keeps the findings of the
plan's review ("Design review of the plan") and the cases of a second review, each with its fix and the
test or run that covers it.

At present the project builds the comparator, the planner, the conversion mapping, the behavioural
model, the matching and sizing of the unit and the input pair, and the schematics of the CDAC and sar_core. For the comparator that is its template,
the offset, decision and recovery benches, its layout, and the small_input_pair planted fault, which
cuts the input pair's W to a quarter at the same L. The layouts of the CDAC and sar_core, the extracted
weights, the Verilog-A view and the conversion benches are not built yet. A finding on one of those parts names the row of ``signoff/pending`` that
stays open until the part covers it.


Findings of the plan's review
-----------------------------

The numbers follow "Design review of the plan".

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 26 28 12

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 1
     - Every bottom plate falls to vrefn before the 512 rises, so at full scale the top plate goes
       1.6 V below ground and the sampled charge leaks away.
     - high
     - The first trial goes out with the hand-over. The drivers are gated by sample_d alone, so each
       plate moves straight from vin to vrefp or vrefn.
     - The CDAC template gates each driver by sample_d alone (``doc/cdac.rst``), and the settling
       bench switches the first trial from vin = 0 and vin = vrefp on the schematic at every corner.
       The conversion bench will cover the codes under ``sar_core:spec:range_codes`` and print the
       top plate's lowest and highest voltage.
     - first trial settles within 3 ns at every corner on the schematic
   * - 2
     - Without a cascode the preamplifier outputs swing as the latch fires, the pair's Cgd carries
       that onto the top plate, and a latch small enough for the kickback limit pushes the offset
       towards its limit.
     - high
     - An NMOS cascode on each input drain, with the offset split redone for a gain of 4.
     - The comparator template has the cascode. The offset bench covers the offset
       (``sar_core:spec:offset_sigma``), and the decision bench prints the comparator's share of the
       kickback as kick_mv. The block's kickback waits for the CDAC under ``sar_core:spec:kickback``.
     - see the closing table
   * - 3
     - The pin table and the weight list give the 16 and the 16r different bit indices, so a mapping
       that reads the pin table turns 40.5 LSB into code 20.
     - medium
     - One table of weights and bit indices in the design file, read by the template, the layout
       labels, the register, the planner and the mapping, with a test that the five agree.
     - The planner writes the weights with their bit indices into ``design/sar10.plan.toml``, and
       ``seacdac size`` carries them into the ``[[weight]]`` tables of the design file, which
       ``tests/test_design.py`` checks (b[4] and b[5] both 16). ``tests/test_cdac.py`` holds the CDAC
       template's unit counts, the planner's order and the mapping's steps to that table, and the
       netlist refuses a design file whose bits disagree with the planner's order. The layout labels
       and the register are not built yet (``seacdac:layout:cdac``, ``sar_core:spec:carry_codes``).
     - 16 on b[4], 16r on b[5], 512 on b[10]
   * - 4
     - The weights that plan proposes and the extracted weights have no writer before they are read,
       so a clean checkout fails the conversion bench.
     - medium
     - The order is match, plan, size, netlist, layout. The conversion bench measures each step in
       its own run, and ``make views`` extracts and runs ``seacdac weights`` first.
     - ``make all`` runs match, plan, size, netlist and layout, and ``tests/test_sizing.py`` holds the
       design file to the committed plan. The extracted weights are not built yet (rows
       ``seacdac:mapping:extracted_weights`` and ``seacdac:view:veriloga``).
     - plan and size built, extraction not built
   * - 5
     - The planner was asked for coverage under every joint error of up to 16, which no array has.
     - medium
     - The paper's claim is tested one weight at a time, and tests hold the complete missing-code
       lists. Case 4 below replaces the r_k test of each draw.
     - ``tests/test_planner.py`` holds both missing-code lists, the 639 single errors of the
       redundant array and the two-weight case (``doc/planner.rst``).
     - 128-133 and 384-389; 639 of 639 single errors reach every code
   * - 6
     - A full-scale input sums to 1024 and over-range inputs to 1039, which wrap a 10-bit code to 0.
     - medium
     - The mapping clips to 0 and 1023 and flags over-range.
     - ``seacdac map``, with sums of -1, 1023, 1024 and 1039 in ``tests/test_mapping.py``. The
       transistor-level conversions wait under ``sar_core:spec:range_codes``.
     - codes 0, 1023, 1023 and 1023, the last two flagged
   * - 7
     - Halving L in the small-pair fault can fall below the kit's shortest model bin. ngspice then
       stops, and a crash is no catch.
     - medium
     - The fault cuts W to a quarter at the same L, and ``seacdac size`` keeps L at 1 um or more.
     - The small_input_pair fault of the sign-off run must fail ``spec:offset_sigma``
       (``sar_core:faults:small_input_pair``).
     - see the closing table
   * - 8
     - A clocked Verilog-A model under OpenVAF follows its input instead of holding it.
     - medium
     - The Verilog-A view is a stateless quantizer that unrolls the search in one evaluation, and the
       bench does the sampling.
     - Not built. Row ``seacdac:view:veriloga``.
     - not built
   * - 13
     - With the top plate near a rail one input device cuts off and its diode load starves. After
       extraction the trip point is still about 1 LSB off 100 ns after the top plate returns near
       vcm, so a settling rule taken from the schematic does not hold.
     - high
     - A bleed device on each input drain sinks half of ``ibias``, so the cascode and the load of a
       cut-off side stay on. The project's row ``recovery`` holds the shift under 0.25 LSB at 100 ns,
       and the decision bench decides 1 mV against each excursion 100 ns after it.
     - ``benches/recovery.sp`` under row ``recovery`` and ``benches/decision.sp`` under
       ``decision_time``, both at every corner on the extracted comparator.
     - see below
   * - 14
     - The plan picks the NMOS pair because a PMOS pair would have no headroom at 3.0 V. At the
       preamplifier's current density the measured pfet needs \|Vgs\| = 1.016 V at tt, which leaves
       its tail 0.48 V at vdd = 3.0 V and vcm = 1.5 V, so that reason does not hold at tt.
     - low
     - The choice stands on area instead. ``seacdac size`` sizes both polarities for 1.3 mV, lets a
       polarity qualify with 0.3 V of tail headroom, and takes the smaller gate area, 80 um2 for
       the nfet against 176 um2 for the pfet. The headroom at ss and 125 C is not checked.
     - ``tests/test_sizing.py``, and the printed table of ``seacdac size`` at commit a9fbad6
     - nfet 0.755 V, pfet 0.484 V

Findings 9 to 12 are the four cases of the second review below.

Finding 13 in figures
~~~~~~~~~~~~~~~~~~~~~

The trip point's shift after the top plate returns from 0.05 V or from vdd - 0.05 V, as the larger
of the two in LSB of vdd/1024, comes from the sign-off run inside ``.ci/run`` at commit fb762eb on
the extracted comparator. The figures without the bleed come from the same bench on the extracted
netlist of commit e7e4d33, run through ``tests/ngspice_run.py``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Comparator
     - Delay
     - tt
     - ss
     - ff
   * - without the bleed
     - 100 ns
     - 0.55 LSB
     - 0.98 LSB
     - 0.38 LSB
   * - with the bleed
     - 100 ns
     - 0.030 LSB
     - 0.108 LSB
     - 0.014 LSB

At ss the shift without the bleed is 2.88 mV at 100 ns and 49 mV at 50 ns after the return from
0.05 V. With it, ``doc/review/recovery_delays.py`` at commit fb762eb finds 90 ns the shortest
delay that holds at ss. The bleed costs 2.5 uA and 198 um2 of layout, lowers the gain at tt from 6.0
to 5.4, and adds 0.20 mV of offset sigma (``doc/review/bleed_share.py``).
The CDAC's top plate must therefore settle within 0.1 LSB 100 ns before each clock, the plan's row
``settling``, and the rows of the conversion bench say so.


Second review
-------------

A second review of the plan raised four cases. Each is worked below with the shortest calculation or
simulation that shows whether it holds. The outputs of cases 2 and 4 were made at commit 816d528,
that of case 1 at commit 1422761 and that of case 3 at commit d04332d. Case 1 does not hold for
ngspice 45, and the offset bench avoids
its premise all the same. Cases 2 to 4 hold.

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 26 28 12

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 1
     - The plan's offset search steps the input with alterparam and reset. A reset could draw the
       mismatch anew, so one search would not follow one device pair.
     - high
     - The offset bench steps its input with alter and runs no reset, so one run keeps one mismatch
       draw whatever reset does.
     - Repeat-search test of the offset bench, ``tests/test_benches.py``.
     - a reset kept the draw, 0 mV change
   * - 2
     - The slope rule credits the 16r by the previous conversion, so the same decisions at an input
       of 130 give 130 or 114.
     - high
     - The mapping is the rounded and clipped sum of the kept capacitors' calibrated weights, with no
       state between conversions. The slope rule is removed.
     - ``seacdac map`` keeps no state. ``tests/test_mapping.py`` converts 130, 150, 120 and 131 LSB
       with the 128 at 134, in that order and in the reverse order.
     - 16 LSB low for 128 to 133 after a higher input
   * - 3
     - The 512 measured alone moves the top plate by 1.62 V, where the comparator's input
       capacitance is far from its value at vcm.
     - medium
     - Each weight of 32 and above is measured near vcm, raised while measured smaller capacitors of
       nearly equal total are lowered, plus the small residual step.
     - ``seacdac weights`` and the codes bench measure so (``doc/weights.rst``), and
       ``tests/test_weights.py`` compares the two readings of the 512 on the ``sar_core`` schematic.
       Extracted weights wait for a layout, rows ``seacdac:mapping:extracted_weights`` and
       ``sar_core:spec:no_missing_codes``.
     - 512 reads 2.8 LSB low, and 2.86 LSB low on the schematic at commit ee5cfd7
   * - 4
     - Nominal r_k is 0 for the five smallest steps, so judging each draw by r_k >= 0 rejects nearly
       every draw.
     - high
     - One definition in the planner and the codes bench. A code is missing when no input produces it
       after the credited sum is rounded, and r_k is only printed.
     - The planner judges each draw by missing codes after rounding and prints r_k
       (``doc/planner.rst``). The codes bench counts codes with the planner's walk
       (``doc/weights.rst``), and its row waits for a layout (``sar_core:spec:no_missing_codes``).
     - r_k yield 0.015 %, exact 99.7 % at 0.5 %


Case 1. The offset search and the mismatch draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case supposes that ``reset`` evaluates the kit's random mismatch parameters again. The script
biases eight nfet_g5v0d10v5 devices of 1 um by 0.5 um at 1 uA each from the kit's tt_mm section,
and compares their gate voltages before a reset, after it, after ``alterparam`` and a reset, and with
another seed.

``.venv/bin/python doc/review/reset_draw.py``::

   seed 1, spread of the gate voltages over 8 devices: 27.141 mV
   largest change after reset:             0.000000 mV
   largest change after alterparam, reset: 0.000000 mV
   largest change with seed 2 instead:     50.605 mV

The case does not hold for ngspice 45, which keeps the draw of its seed across a reset. The offset
bench does not rely on that. It steps the input sources with ``alter`` and runs no reset, and its
test repeats the whole search within one run and gets the same offset.


Case 2. The slope rule
~~~~~~~~~~~~~~~~~~~~~~

The plan's 128 weighs 134 in this case. The set-and-down search keeps a plate when the DAC does not
exceed the input, as the plan's full-scale case does. Section 2.2 of "A 12-Bit 2.4 GS/s Four-Channel
Pipelined ADC with a Novel On-Chip Timing Mismatch Calibration" defines the rule for a delay-line DAC,
so we read it for a SAR as follows. The interval code is the code divided by 16, and when it falls
from the previous conversion the two 16s no longer stand for 32, so the 16r is not credited. The script
runs each input after a previous input of 100 and after one of 200, and then as ramps in steps of
1 LSB.

``.venv/bin/python doc/review/slope_rule.py``::

   previous input 100 (interval rises) or 200 (interval falls)
   input  kept                      stateless  slope after lower  slope after higher
     126  64 32 16 8 4 2                  126                126                 126
     127  64 32 16 8 4 2 1                127                127                 127
     128  64 32 16 16r                    128                128                 112
     129  64 32 16 16r 1                  129                129                 113
     130  64 32 16 16r 2                  130                130                 114
     131  64 32 16 16r 2 1                131                131                 115
     132  64 32 16 16r 4                  132                132                 116
     133  64 32 16 16r 4 1                133                133                 117
     134  128                             134                134                 134
     135  128 1                           135                135                 135
     136  128 2                           136                136                 136
   rising ramp 120 to 140 in steps of 1 LSB, largest slope-rule error 0 LSB
   falling ramp 140 to 120 in steps of 1 LSB, largest slope-rule error 0 LSB

The case holds. Inputs 128 to 133 give the same decisions whatever came before, yet the slope rule
puts them 16 LSB low after a higher input. A SAR input may jump either way between samples, and the
stateless Verilog-A model could not reproduce a rule with memory in any case. Slow ramps do not show
the error, because the interval code does not fall between 134 and 133, so the test must enter the
gap from a distant input. The stateless sum gives the right code both ways.

Row ``seacdac:mapping:traversal`` now reads "the stateless mapping, the rounded and clipped sum of the
kept capacitors' calibrated weights with no slope rule, is not yet built or tested at 134 with inputs
jumping up and down".


Case 3. Large weights measured far from vcm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Raising the 512 alone moves the top plate, and with it the comparator's inn pin, from 1.65 V to about
3.27 V. We simulated the comparator netlist from ``make netlists`` at tt, 3.3 V and 27 C, with the kit's
combined library, 2.5 uA into ibias, clk low and inp at vcm. The input pair is 80 um by 1 um a side.
The deck sweeps the small-signal capacitance of inn in steps of 10 mV, integrates it to a charge, and
checks that charge with a 10 us ramp of inn. One LSB of charge is the unit of 9.9 pF / 1040 times
3.3 V, 31.41 fC. The excess charge is the charge drawn beyond the capacitance at vcm times the step.

``make netlists PYTHON=.venv/bin/python && .venv/bin/python doc/review/input_charge.py``::

   capacitance at vcm 160.6 fF, lowest 107.8 fF, at vcm + 1.62 V 249.6 fF
   charge over 1.62 V: 346.4 fC from the sweep, 346.4 fC from the ramp, 260.1 fC small-signal, excess +2.75 LSB
   one LSB of charge 31.41 fC
   weight alone  top-plate step (V)  excess charge (LSB)
            512               1.625  +2.76
            256               0.812  +0.50
            128               0.406  -0.39
             64               0.203  -0.25
             32               0.102  -0.09
             16               0.051  -0.02

The case holds for this pair. As inn rises, the tail node climbs to the drain that the cascode holds
still, the inn device goes into deep triode, and its gate sees the whole channel. The capacitance
grows from 161 fF to 250 fF. The excess charge comes out of the 512's step, so the
512 measured alone reads 2.8 LSB low, while in a conversion it acts at its full weight because the top
plate balances at vcm. Credited at the low value, it would put a 3 LSB step back at code 512, past the
1 LSB limit of range_codes. Measured near vcm, every residual step stays within 16 LSB, where the
error is 0.02 LSB. The junctions of the top-plate switch add nonlinear charge of the same kind, and the
same measurement removes it, but they are not simulated here because the CDAC is not built.

Row ``seacdac:mapping:extracted_weights`` now reads "the code mapping does not yet run on extracted
weights, each of 32 and above measured near vcm against measured smaller capacitors of nearly equal
total plus the residual step".


Case 4. The r_k test of a mismatch draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each weight errs with a sigma of the unit sigma times the square root of its unit count, and the
terminating unit errs like one unit. The input spans the sampled charge, which is the binary weights
plus the terminating unit. The r_k test passes a draw when every r_k is 0 or more and the weights add
up to at least 1023, as the plan states. The exact test walks the search over the input on a grid of
1/64 LSB, rounds and clips the credited sum, and passes a draw when all 1024 codes appear.

``.venv/bin/python doc/review/missing_code_yield.py``::

   1 at 1.003: r_k of the 1 -0.003, missing codes 0
   r_k yield over 200000 draws at a unit sigma of 1%: 0.015%
   4000 draws a sigma, seed 20240, input grid 0.015625 LSB
   unit sigma  r_k yield  no-missing-code yield  draws with missing codes
         0.1%      0.03%                 100.0%                         0
         0.5%      0.03%                  99.7%                        12
         1.0%      0.03%                  73.4%                      1064
         2.0%      0.03%                  16.6%                      3335

The case holds, and the r_k yield is far below the review's 8 %. The five conditions of the smallest
steps have no margin, so their share is near 0.02 % for any unit sigma. Over the first 500 draws at
1 % and 2 %, a grid of 1/256 LSB gives the same counts as 1/64 LSB (152 and 427 draws with missing
codes, from ``--draws 500 --sigma 0.01 0.02`` with and without ``--grid 0.00390625``). By a hand
calculation from the model card, the kit's MIM mismatch coefficient of 0.47 % um gives the planned
2 um by 2 um unit about 0.24 %, between the first two rows. The no_missing_codes row needs 95 %, which the r_k
test could never give.

The new reasons are these.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Reason
   * - ``seacdac:planner:proposal``
     - the planner does not yet propose weights from resolution, redundancy and unit sigma, judging
       each draw by missing codes after rounding and printing r_k only
   * - ``seacdac:planner:paper_examples``
     - the planner does not yet recompute both examples of the traversal paper with the same
       missing-code walk that judges its proposals
   * - ``sar_core:spec:no_missing_codes``
     - codes bench not yet run on the extracted CDAC, with steps measured near vcm and nmc 1 only when
       the search walked over the input gives every code 0 to 1023 after rounding

The tests of the three scripts are in ``tests/test_review.py``. Among them, the walk reproduces the
paper's missing codes 128 to 133 and 384 to 389 for the 9-bit binary array with 128 at 134.


Review of the comparator as built
---------------------------------

A third review read the specification, the plan, and the comparator as built, and simulated the
suspected cases on the schematic comparator of commit 31d548e, whose netlist later commits leave
unchanged. The decks are in ``doc/review/comparator/``, whose ``.spiceinit`` keeps ngspice to one
thread. Each runs
from that folder with ``ngspice -b DECK`` after ``make netlists``.

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 26 28 12

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 1
     - After a large step of the top plate the preamplifier needs about 100 ns at ss to recover, and
       the plan gives the DAC 280 ns of a 333 ns cycle to settle. A top plate that settles late
       shifts the trip point.
     - medium
     - The top plate must be final 100 ns before each clock at ss. That is a requirement on the CDAC's
       settling, recorded in the rows of the conversion bench. The extracted comparator recovered
       more slowly than this schematic, which finding 13 above fixes in the circuit.
     - Not built. The conversion bench at ss, rows ``sar_core:spec:carry_codes`` and
       ``sar_core:spec:range_codes``.
     - trip point +0.29 mV 100 ns after a 0.74 V step and +1.13 mV 50 ns after a 16 LSB step, -0.03 mV settled
   * - 2
     - The kickback is largest when the top plate sits near vdd at the first step, where the
       disturbance returns before the next clock. The decision bench measures near vcm only.
     - medium
     - None to the figure, which stays the largest disturbance of one comparison. The kickback bench
       on sar_core must include comparisons with the top plate near vdd.
     - Not built. Row ``sar_core:spec:kickback``.
     - 0.183 mV near vdd, 0.026 mV near vcm, schematic at ff
   * - 3
     - At the operating point, before the first clock, the SR latch sits at mid-rail and draws tens of
       microamperes.
     - low
     - The conversion bench averages the supply current from the first clock edge, and the register
       ignores the outputs before the first decision.
     - Not built. Row ``sar_core:spec:supply_current``.
     - outputs at 1.35 V at the ss operating point
   * - 4
     - The offset bench costs about 20 s a sample, a large share of the CI budget on two cores.
     - low
     - None yet. The sign-off part of ``.ci/run`` fits the plan's budget, and the hysteresis search
       found a real effect of the layout, so it stays.
     - The time of ``.ci/run`` in the closing note.
     - about 20 s a sample at tt
   * - 5
     - A settled large step could leave the comparator with memory.
     - none
     - The case does not hold. After a large step that settles 307 ns before the clock the trip point
       moves by no more than the SR latch's hysteresis.
     - The decks of this review.
     - 0.038 mV at ss
   * - 6
     - The supply current could exceed its limit.
     - none
     - The case does not hold. The comparator draws 17 uA at ff with a decision every 333 ns.
     - Row ``sar_core:spec:supply_current`` once the block is built.
     - 17.1 uA at ff
   * - 7
     - The outputs could glitch during a slow decision.
     - none
     - The case does not hold. Each output crosses vdd/2 once a decision at ss.
     - ``doc/review/comparator/glitch_ss.sp``
     - one crossing

The first figure of row 1 comes from ``recovery_delay_ss.sp`` and the second from
``recovery_delay_small_ss.sp``. Row 2 comes from ``kick_extremes_ff.sp``. Rows 3 and 7 come from
``glitch_ss.sp``. Rows 4 to 6 come from decks of the review that are not kept here.


Closing table
-------------

These figures come from the sign-off run inside ``.ci/run`` at commit fb762eb, on the extracted
comparator. The repeat search comes from ``tests/test_benches.py`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Figure
     - Row or test
     - Limit
     - Value
   * - Offset sigma of 40 samples, offset.vos_mv
     - ``sar_core:spec:offset_sigma``
     - 2.0 mV
     - 1.37 mV
   * - Decision time at 1 mV, decision.tdec_ns
     - ``sar_core:spec:decision_time``
     - 20 ns
     - 9.27 ns at ss, 5.37 ns at tt, 3.56 ns at ff
   * - Recovery 100 ns after a rail, recovery.recovery_lsb
     - ``sar_core:spec:recovery``
     - 0.25 LSB
     - 0.108 LSB at ss, 0.030 LSB at tt, 0.014 LSB at ff
   * - Comparator kickback, decision.kick_mv
     - printed with the decision bench
     - none of its own
     - 0.083 mV at ff (0.026 LSB)
   * - Offset sigma with small_input_pair
     - ``sar_core:faults:small_input_pair``
     - must exceed 2.0 mV
     - 2.10 mV, caught
   * - Repeat search of one draw
     - repeat-search test of the offset bench
     - set by the test
     - the same offset twice for seed 1
