Design review
=============

seacdac sizes the redundant CDAC and the comparator of a 10-bit, 3.3 V, 200 kS/s SAR ADC on SKY130's
thick-oxide devices and proves them in ngspice and in layout. This document keeps the findings of the
design review, two findings outside it and the cases of a review of the comparator as built, each
with its fix and the test or run that covers it. The design review read the design that Design of the
block describes, first as a plan and again as the comparator and the CDAC schematic were built. We
keep its findings in our own words and under its own numbers, 1 to 21.

At present the project builds the comparator, the planner, the conversion mapping, the behavioural
model, the matching and sizing of the unit, the input pair and the CDAC's switches, and the schematics of the CDAC and
sar_core with their weights, codes and settling benches. For the comparator that is its template,
the offset, decision and recovery benches, its layout, and the small_input_pair planted fault, which
cuts the input pair's W to a quarter at the same L. The layouts of the CDAC and sar_core, the
extracted weights, the Verilog-A view and the conversion benches are not built yet. A finding on one
of those parts names the row of ``signoff/pending`` that stays open until the part covers it.


Findings of the design review
-----------------------------

The numbers are those of the design review. Findings 9 to 12 came from a second reading, and findings
17 to 21, which came after the repair of the switching, have a table of their own below.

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
     - The first trial goes out with the hand-over. The drivers take their enables from the falling
       edge of sample_d, so each plate moves straight from vin to vrefp or vrefn.
     - The CDAC template (``doc/cdac.rst``), and the settling bench, which switches the first trial
       from vin = 0.3 LSB and vin = 1023.7 LSB on the schematic at every corner and prints the top
       plate's lowest and highest voltage under the row ``excursion``. The conversion bench will
       cover the codes under ``sar_core:spec:range_codes``.
     - first trial settles within 33.9 ns at every corner on the schematic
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
     - The order is match, switch, plan, size, netlist, layout. The conversion bench measures each step in
       its own run, and ``make views`` extracts and runs ``seacdac weights`` first.
     - ``make all`` runs match, switch, plan, size, netlist and layout, and ``tests/test_sizing.py`` holds the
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
     - The fault cuts W to a quarter at the same L, and ``seacdac size`` keeps L at 1 µm or more.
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
     - At the hand-over a bottom plate floats. The down drivers switched through a NOR that saw
       sample_d directly, while the 512's up driver waited for the complement of sample_d through an
       inverter and a NAND. For that moment nothing drove the 512's plate, the other plates fell
       from vin and dragged it along, and near full scale the top plate went below ground, where the
       top-plate nfet conducts. The first trial then lay several LSB off the line through mid-range
       inputs, an error of the sampled charge that no redundancy recovers.
     - high
     - No plate floats while another is driven. The first repair held each plate by its input gate
       until its driver had taken over, which finding 17 replaced by a break-before-make hand-over,
       where every plate floats for about a nanosecond and then every driver engages together. The
       top plate must stay within 0.3 V of the rails, the project's row ``excursion``.
     - ``tests/test_cdac.py`` holds the two-phase generator and the gate that each device takes. The
       settling bench's first trials from 0.3 LSB and 1026.7 LSB fall under the rows ``charge`` and
       ``excursion``, which stay open under ``sar_core:spec:charge`` and
       ``sar_core:spec:excursion`` until the CDAC has a layout. ``doc/review/switching.py`` records
       the hand-over at seven inputs, and ``tests/test_review.py`` holds its two fixtures to the
       line fit and the repaired record inside the margin of the row ``excursion``.
     - top plate from 0.0024 V to vdd - 0.0102 V over the corners on the schematic
   * - 15
     - A rising plate can lead a falling one. At vin = 0 the search rejects the 512 and raises the
       256 in one step, and with b[9] 1 ns ahead of b[10] the top plate went above vdd, where the
       top-plate gate conducts, and lost charge.
     - high
     - In every switching the plates that fall move before those that rise, inside the CDAC, for
       skews of the word of up to 1 ns in either order. Each bit reaches its drivers through a delay
       that holds back a rising bit and passes a falling one at once.
     - ``tests/test_cdac.py`` holds the same delay in every bit and no driver gate that sees b[i]
       directly. The settling bench skews the word's edges by 1 ns either way under the rows
       ``charge`` and ``excursion``. ``doc/review/switching.py`` switches with b[9] 1 ns and 0.25 ns
       ahead, together and 1 ns behind.
     - charge error 0.025 LSB at ss on the schematic
   * - 16
     - The settling bench took each switching's final value from the same transient, so a switching
       that lost charge settled to a wrong level and still passed.
     - medium
     - The bench skews the word's edges by 1 ns in either order, compares the level near vcm at the
       end of each conversion with the residue that charge conservation predicts from the input,
       the word and the weights measured near vcm, and prints the top plate's lowest and highest
       voltage. The recovery bench starts from the extremes that the settling bench reports.
     - The rows ``charge``, at most 0.25 LSB, and ``excursion`` with their pending rows.
       ``tests/test_settling.py`` and ``tests/test_settling_figures.py`` hold the charge figure, the
       peaks and the excursion on stand-ins and on written logs. ``benches/recovery.sp`` starts from
       those extremes, and ``tests/test_benches.py`` takes its levels from the deck.
     - 55.1 LSB of charge lost at ff on the CDAC of commit 3b7d460, where the settling row was met

Findings 9 to 12 are the four cases of the second review below. The figures of rows 1, 14 and 15
come from ``signoff sim -j 3 signoff/sar_core.toml settling --schematic`` at commit 726e810, row 1's
from its log of each switching, where the slowest first trial is at ss, and that of row 16 from the
same command at commit 88a6d88 (CDAC, Settling).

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
delay that holds at ss. The bleed costs 2.5 uA and 198 µm² of layout, lowers the gain at tt from 6.0
to 5.4, and adds 0.20 mV of offset sigma (``doc/review/bleed_share.py``).
The CDAC's top plate must therefore settle within 0.1 LSB 100 ns before each clock, the project's row
``settling`` (Design of the block, Corners and specification), and the rows of the conversion bench
say so.


Findings 14 to 16 in figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``doc/review/switching.py`` takes a rendered ``cdac`` netlist at one corner through the first trial at
seven inputs, and through the 512's fall and the 256's rise at vin = 0, in one ngspice run. It gives
each first trial's distance from the line through the first trials at 0.375 and 0.625 of vrefp, and
the charge that a switching loses against a reference that raises the 256 100 ns after the 512
falls. The record before the repair, ``tests/fixtures/switching_old.txt``, comes from
``.venv/bin/python doc/review/switching.py NETLIST CORNER`` at commit 995b1ae on the ``cdac`` netlist
that ``make netlists`` renders at commit 3b7d460. The record after it,
``tests/fixtures/switching_new.txt``, comes from ``.venv/bin/python doc/review/switching.py
build/netlists/cdac.spice CORNER`` at commit c0f041f.

The first table gives the top plate's lowest and highest voltage at the hand-over over the seven
inputs, and the first trial's distance from the line at five inputs, given as fractions of vrefp.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 12 9 9 9 9 9

   * - Corner
     - CDAC
     - Lowest (V)
     - Highest (V)
     - 0 (LSB)
     - 0.25 (LSB)
     - 0.875 (LSB)
     - 0.99 (LSB)
     - 1.0 (LSB)
   * - tt
     - before
     - -0.760
     - 3.269
     - -0.01
     - -0.03
     - +0.93
     - +6.03
     - +6.12
   * - tt
     - after
     - -0.022
     - 3.267
     - -0.04
     - -0.03
     - -0.27
     - -0.40
     - -0.41
   * - ss_3v0_125c
     - before
     - -0.764
     - 2.973
     - -0.02
     - -0.02
     - -0.14
     - +0.16
     - +0.17
   * - ss_3v0_125c
     - after
     - -0.027
     - 2.971
     - -0.04
     - -0.03
     - -0.20
     - -0.30
     - -0.31
   * - ff_3v6_m40c
     - before
     - -0.647
     - 3.564
     - +0.01
     - -0.04
     - +8.36
     - +11.57
     - +11.22
   * - ff_3v6_m40c
     - after
     - -0.010
     - 3.563
     - -0.02
     - -0.04
     - -0.36
     - -0.52
     - -0.54

Before the repair the 512's bottom plate, which should go from vin straight to vrefp, fell from
2.89 V to 0.74 V at tt with vin at 0.875 of vrefp, and after it the plate's lowest there is 2.87 V.
The first trials near vrefp still lie below the line, by up to 0.54 LSB at ff. That is no lost
charge, since the settling bench's conversions from 1023.7 LSB, whose first trials sit at the same
place, meet the row ``charge``. The first trial there sits near ground, far from vcm, which points to
the top plate's capacitance changing with its voltage, as case 3 of the second review finds for the
comparator's input. The decisions near vcm do not see it, and we have not traced it further.

The second table gives the 512's fall and the 256's rise at vin = 0 with b[9] 1 ns ahead of b[10]
and 1 ns behind it, as the top plate's highest voltage and its settled level against the reference.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Corner
     - CDAC
     - Ahead, highest (V)
     - Ahead, against the reference (LSB)
     - Behind, highest (V)
     - Behind, against the reference (LSB)
   * - tt
     - before
     - 4.093
     - -2.60
     - 3.291
     - +0.00
   * - tt
     - after
     - 3.288
     - +0.00
     - 3.288
     - +0.00
   * - ss_3v0_125c
     - before
     - 3.733
     - -0.26
     - 2.994
     - +0.00
   * - ss_3v0_125c
     - after
     - 2.989
     - +0.00
     - 2.989
     - +0.00
   * - ff_3v6_m40c
     - before
     - 4.348
     - -55.42
     - 3.587
     - +0.00
   * - ff_3v6_m40c
     - after
     - 3.586
     - +0.00
     - 3.586
     - +0.00

Before the repair b[9] only 0.25 ns ahead already lost 22.5 LSB at ff. After it, every lead of the
record, from 1 ns ahead to 1 ns behind, settles within 0.005 LSB of the reference at every corner.

The recovery bench of finding 13 started from -0.03 V and vdd - 0.01 V after this repair, instead of
0.05 V and vdd - 0.05 V, and starts from 0 V and vdd - 0.01 V since finding 18. These are the lowest
and highest top plate that the settling bench reports at any corner, rounded outwards to 10 mV, and
the highest is taken against vdd since the corners differ in vdd. Its figures are in the closing
table.


Findings 17 to 21
~~~~~~~~~~~~~~~~~

The design review's last five findings came after the repair of the switching. The failing cases
give the review's own figures, on the CDAC of commit f96c2b1 with switches of 0.42 µm a unit of
weight, which we have not repeated. The figures of the fixes come from
``signoff sim -j 3 signoff/sar_core.toml settling --schematic`` at commit 726e810 unless the row
names another run (CDAC, Settling).

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 26 28 12

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 17
     - The input gates open after the drivers engage, so for 1 ns to 2.4 ns every plate is driven by
       vin and by a reference at once. On the CDAC schematic that draws 66 pC to 80 pC a conversion
       between vin and the references, a waste of reference current and a kick on the input driver
       that depends on the signal. With 50 Ω in series with vin and vrefp the top plate falls to
       -0.57 V at ff. Every bench drives from ideal sources, so none sees it.
     - high
     - A break-before-make hand-over. A two-phase generator of cross-coupled NOR gates opens every
       input gate before the drivers engage, and lets the drivers go before the input gates close,
       and ``enable`` and ``enable_b`` come from one node through matched paths. The settling, codes
       and weights benches drive vin and vrefp through 50 Ω. Every plate then floats for about a
       nanosecond, and the up and down drivers are sized alike in strength so that the floating
       array's jump stays between the rails (CDAC, Design).
     - The project's row ``input_kick``, at most 5 pC, open as ``sar_core:spec:input_kick`` until
       the CDAC has a layout. ``make handover`` fails unless the gap lies between 0.2 ns and 2 ns at
       every corner, and ``tests/test_settling_figures.py`` holds its bounds. The charge from vin
       lies between half and all of the input gates' channel charge at tt, which
       ``tests/test_review.py`` holds.
     - gap 0.56 ns to 1.11 ns, 1.04 pC to 1.28 pC from vin, top plate within the rails
   * - 18
     - The range rows convert 3 LSB over full scale, and that hand-over takes the top plate to
       -0.036 V at ss, below the -0.03 V from which the recovery bench starts, because the settling
       bench converts nothing above 1023.7 LSB.
     - medium
     - The settling bench converts 1026.7 LSB, and the recovery bench starts from the lowest and
       highest top plate of that run, rounded outwards to 10 mV, now 0 V and vdd - 0.01 V.
     - ``tests/test_benches.py`` holds the recovery bench's levels beyond the renewed fixture
       ``tests/fixtures/settling_schematic.txt``. The row ``recovery`` on the extracted comparator,
       from ``signoff sim -j 3 signoff/sar_core.toml recovery`` at commit 413b23c.
     - lowest top plate 0.0024 V at ff, recovery 0.108 LSB at ss
   * - 19
     - The bottom-plate switches are about four times larger than settling needs. Their width was
       scaled up from the kit's minimum device rather than down from a budget, and it sets the peak
       currents of the hand-over, the gate charge that vdd delivers each conversion and several
       thousand µm² of the switch bank.
     - medium
     - ``seacdac switch`` measures the switches' resistance at ss, 3.0 V and 125 C, and ``seacdac
       size`` picks three widths per unit of weight with three times margin on the time constant.
       The drivers settle within 0.1 LSB 180 ns after a switching, each from its own resistance, and
       the input gates track a full-scale sine at the Nyquist frequency within 0.5 LSB. The drivers
       shrank about 30 times. The input gates shrank little, since a static tracking budget would
       have let a signal-dependent delay of tens of ns distort the input (Sizing, Switches).
     - ``tests/test_sizing.py`` holds the budgets to hand figures, a resistance just past each grid point and
       the bank's width, and the row ``settling`` on the schematic at every corner.
     - 1733 µm of input gates and drivers down to 763 µm, slowest settling 53.3 ns at ss
   * - 20
     - The first trials near vrefp lie below the line through mid-range first trials, because the
       half-size dummies of the top-plate gate turn on and off as the top plate crosses their
       thresholds, a capacitance that depends on the voltage. At 1023.7 LSB and tt the first trial
       lies 0.40 LSB below the line with the dummies and 0.011 LSB without them. Decisions near vcm
       see the same charge as at sampling, so the codes and the row charge do not move.
     - low
     - None in the circuit, since the dummies cancel the top-plate gate's charge injection. The
       CDAC's document names the cause with a run, and the comparator's input pair, which adds the
       same kind of capacitance in sar_core, is to be measured the same way once the block is laid
       out.
     - ``doc/review/switching.py`` at commit 726e810 at tt on the netlist and on a copy without the
       dummies (CDAC, Top of the range). The layout of sar_core is not built yet
       (``seacdac:layout:sar_core``).
     - -0.40 LSB at 0.99 vrefp with the dummies, -0.01 LSB without
   * - 21
     - Nothing planted proves that the rows charge and excursion guard the switching order. With the
       rise delay moved onto the falling path in a copy of the template, the settling bench reads a
       charge error of 5.9 LSB at tt and 7.2 LSB at ff and an excursion of 0.77 V and 0.84 V, while
       the row settling still passes. Only a run outside CI shows it.
     - medium
     - Planted faults ``reversed_delay``, which swaps the delay's long nfet and wide pfet, and
       ``overlapping_handover``, which lets the input gates open after the drivers engage. At the
       sized switches the overlap draws 1.33 pC at ff against 1.28 pC without it and breaks no row,
       so ``make handover`` catches it instead of the row ``input_kick``.
     - The sign-off's ``[[fault]]`` entries, ``reversed_delay`` failing ``spec:charge`` and
       ``overlapping_handover`` failing ``make handover`` with "hand-over fault: the drivers engage".
       Runs of ``seacdac settling`` and ``seacdac handover`` on the patched netlists at commit
       726e810 (CDAC, Planted faults).
     - charge error 1.57 LSB to 3.63 LSB, gap -0.97 ns to -1.83 ns


Findings outside the design review
----------------------------------

The sizing of the input pair raised the first finding below, and runs of ``sar_core`` outside the
project's benches raised the second. Neither belongs to the design review.

.. list-table::
   :header-rows: 1
   :widths: 27 7 29 25 12

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - The NMOS pair was first chosen because a PMOS pair would have no headroom at 3.0 V. At the
       preamplifier's current density the measured pfet needs \|Vgs\| = 1.016 V at tt, which leaves
       its tail 0.48 V at vdd = 3.0 V and vcm = 1.5 V, so that reason does not hold at tt.
     - low
     - The choice stands on area instead. ``seacdac size`` sizes both polarities for 1.3 mV, lets a
       polarity qualify with 0.3 V of tail headroom, and takes the smaller gate area, 80 µm² for
       the nfet against 176 µm² for the pfet. The headroom at ss and 125 C is not checked.
     - ``tests/test_sizing.py``, and the printed table of ``seacdac size`` at commit a9fbad6
     - nfet 0.755 V, pfet 0.484 V
   * - Tracking after a large move of vin takes the top plate past a rail, and kickback near a rail
       fails at ss. Two statements of the documents said otherwise.
     - medium
     - Documents corrected.
     - Not built, row ``sar_core:spec:kickback``.
     - none from our runs


Second review
-------------

A second review of the design, by reading, raised four cases, which are findings 9 to 12 of the design
review in the order of the table below. Each is worked below with the shortest calculation or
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
     - The offset search as first designed stepped the input with alterparam and reset. A reset
       could draw the mismatch anew, so one search would not follow one device pair.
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
biases eight nfet_g5v0d10v5 devices of 1 µm by 0.5 µm at 1 uA each from the kit's tt_mm section,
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

In this case the 128 weighs 134. The set-and-down search keeps a plate when the DAC does not exceed
the input (Design of the block, Weights and redundancy). Section 2.2 of "A 12-Bit 2.4 GS/s Four-Channel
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
combined library, 2.5 uA into ibias, clk low and inp at vcm. The input pair is 80 µm by 1 µm a side.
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
up to at least 1023, as the design first stated. The exact test walks the search over the input on a grid of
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
calculation from the model card, the kit's MIM mismatch coefficient of 0.47 %·µm gives the planned
2 µm by 2 µm unit about 0.24 %, between the first two rows. The no_missing_codes row needs 95 %, which the r_k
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

A third review read the specification, the design and the comparator as built, and simulated the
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
       the design gives the DAC 280 ns of a 333 ns cycle to settle (Design of the block, Converter). A top plate that settles late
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
     - None yet. The sign-off part of ``.ci/run`` fits its time budget (Design of the block, Continuous
       integration), and the hysteresis search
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
comparator, except the recovery. That comes from ``signoff sim -j 3 signoff/sar_core.toml recovery``
at commit 413b23c on the extracted comparator, from the levels of finding 18, 0 V and vdd - 0.01 V,
and gave the same figures as the levels of finding 16 at commit 58a4b37. The repeat search
comes from ``tests/test_benches.py`` on the schematic.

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
     - 0.108 LSB at ss, 0.038 LSB at tt, 0.014 LSB at ff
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
