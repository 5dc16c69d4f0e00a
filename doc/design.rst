Design of the block
===================

The block ``sar_core`` holds the capacitor DAC and the comparator of a 10-bit, 3.3 V, 200 kS/s
charge-redistribution SAR ADC on SKY130's thick-oxide devices. The CDAC carries one redundant
capacitor, after the redundancy of the timing-calibration DAC of Jia et al. (References), so that a
capacitor that comes out too large costs no code. This document gives the design of the block and
the plan of its verification. The documents of the parts give the circuits as built and their
figures.


Converter
---------

The converter is single-ended. The input ``vin`` spans 0 V to ``vrefp``, and every bench ties
``vrefp`` to ``vdd``, so one LSB is vdd/1024, which is 3.22 mV at 3.3 V and 2.93 mV at 3.0 V. The
negative reference is ``vss``. The comparator compares the CDAC's top plate with ``vcm``, which is
vdd/2 from a low-impedance reference outside the block.

The SAR logic stays outside the block. In the conversion bench an XSPICE register stands in for it.
A later release brings it in sky130_fd_sc_hd at 1.8 V, behind level shifters on ``b[10:0]``,
``sample``, ``sample_d`` and ``clk``.

A conversion takes 5 µs. The input is tracked for 1 µs, and 12 cycles of 333 ns follow for the 11
decisions and the output. In each cycle the comparator has 20 ns to decide, the DAC about 280 ns to
settle, and the register the rest.

A real input driver and reference buffer have an output impedance, and a switching that draws
current where it should not disturbs the plates only through that impedance. The settling, weights
and codes benches therefore drive ``vin`` and ``vrefp`` through 50 Ω each, as such a driver would
(CDAC, Settling).


Cells and ports
---------------

The block is built from two cells and laid out whole.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Document
   * - ``comparator``
     - a cascoded NMOS preamplifier, a StrongARM latch and an SR latch
     - Comparator
   * - ``cdac``
     - the redundant capacitor array with its dummy ring, the bottom-plate switches and the
       top-plate switch
     - CDAC
   * - ``sar_core``
     - the CDAC with its top plate on the comparator's ``inn``, and ``vcm`` on the comparator's
       ``inp``
     - CDAC

The ports of ``sar_core`` are the following, in the order of the sign-off's configuration.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.3 V supply and ground
   * - vin
     - input
     - analog input, 0 V to vrefp
   * - vrefp
     - input
     - positive reference
   * - vcm
     - input
     - top-plate reset level and comparator reference, vdd/2
   * - ibias
     - input
     - comparator bias, 2.5 µA into the pin
   * - sample, sample_d
     - input
     - top-plate and bottom-plate tracking phases, high to track
   * - clk
     - input
     - comparator clock, high to decide and low to precharge the latch
   * - b[10] to b[0]
     - input
     - capacitor word, where b[i] high raises capacitor i to vrefp once sample_d is low
   * - outp, outn
     - output
     - comparator decision, outp high when vin is above the DAC level

The layout of ``sar_core`` is to label the top plate ``top`` and the preamplifier outputs, so that
benches can probe them.


Weights and redundancy
----------------------

The array has the binary weights 1 to 512, a second 16 called the 16r, and one terminating unit at
``vss``. That makes 1040 active units of the MIM unit that ``seacdac size`` picks, 2 µm by 2 µm,
and about 9.6 pF on the top plate (Sizing). The design file holds the weights and their bit indices
in one table, which the CDAC template, the planner and the mapping read, and later the layout labels
and the register. The table gives them in search order, with the redundancy r_k of each step at its
nominal weights.

.. list-table::
   :header-rows: 1

   * - Step
     - Capacitor
     - Bit
     - Units
     - Nominal r_k (LSB)
   * - 1
     - 512
     - b[10]
     - 512
     - 16
   * - 2
     - 256
     - b[9]
     - 256
     - 16
   * - 3
     - 128
     - b[8]
     - 128
     - 16
   * - 4
     - 64
     - b[7]
     - 64
     - 16
   * - 5
     - 32
     - b[6]
     - 32
     - 16
   * - 6
     - 16
     - b[4]
     - 16
     - 16
   * - 7
     - 16r
     - b[5]
     - 16
     - 0
   * - 8
     - 8
     - b[3]
     - 8
     - 0
   * - 9
     - 4
     - b[2]
     - 4
     - 0
   * - 10
     - 2
     - b[1]
     - 2
     - 0
   * - 11
     - 1
     - b[0]
     - 1
     - 0

The search is set-and-down and runs MSB first. Each step raises one bottom plate from ``vss`` to
``vrefp``, the comparator decides, and the plate stays up when the top plate is still below ``vcm``,
which is when the DAC level does not exceed the input. A weight that came out too large makes the
search drop its bit, and the 16r later lets the smaller weights reach every level in the gap. A
weight that came out too small only makes codes overlap.

With the actual weights w, the redundancy of step k is

.. code-block:: text

   r_k = 1 + (sum of the weights after step k) - w_k

Nominally the 16r and the four smallest steps have r_k = 0, which is the paper's condition that the
five smallest weights stay proportional. The paper's claim that a weight above the five smallest may
err by up to 16 LSB holds for one weight at a time. Errors on several weights add up in the r_k of
the steps above them, so two weights that are both 16 LSB low already leave a gap (Planner, The
examples of the paper).

r_k of 0 or more keeps the credited sum free of gaps, but it is no test of a mismatch draw. Nearly
every draw makes one of the zero r_k slightly negative, and the gap that this leaves is a small
fraction of an LSB, which rounding hides. We therefore call a code missing when no input produces it
after the credited sum is rounded. The planner, the codes bench and the row no_missing_codes use this
one definition, and r_k is printed only to explain a result (Design review, finding 12).

The code mapping turns the 11 decisions of a conversion into the output code. It sums the
calibrated weights of the capacitors that stayed up, rounds the sum, and clips it to 0 and 1023 with
an over-range flag. A full-scale input sums to 1024, and an input 15 LSB over full scale to 1039. The
mapping holds no state, since a SAR input may jump either way between conversions (Design review,
finding 10). The paper's interval-slope rule belongs to a DAC whose code traverses its range, and
``seacdac traverse`` runs it there (Code mapping).

The calibrated weights come from the extracted netlist. We measure each step near ``vcm``, where the
decisions of a conversion balance. A weight of 32 and above is raised while measured smaller
capacitors of nearly equal total fall, and the small residual step is added (Capacitor weights and
the codes bench). Raised alone, the 512 would take the top plate near ``vdd``, where the
comparator's input charge differs, and read about 3 LSB low (Design review, finding 11).


Comparator
----------

A preamplifier drives a StrongARM latch, and an SR latch of two NAND gates holds the decision for the
register. The preamplifier is an NMOS differential pair in nfet_g5v0d10v5 with a tail current
source, an NMOS cascode on each input drain and diode-connected PMOS loads. The bias comes in as a
current on ``ibias`` and is mirrored inside.

The cascode keeps the kickback small. Without it the preamplifier outputs swing by several hundred
millivolts as the latch fires and resets, and the input pair's Cgd carries that swing onto the top
plate (Design review, finding 2). With the drains held still, the kickback no longer limits the
size of the latch, and the offset budget can be met.

We use an NMOS input pair. Both polarities leave the tail enough headroom at 3.0 V and tt, and the
NMOS pair needs less than half the gate area of a PMOS pair for the same offset (Sizing). The pair's
offset sigma is the pair coefficient that ``seacdac match`` measures over sqrt(W L), and ``seacdac
size`` picks W for the pair's share of the offset budget (Budgets). L stays at 1 µm or more, for
matching and for the cascode's headroom. A larger pair would add input capacitance, kickback and
decision time, and no row of the specification would gain from it.

During the first trials the top plate sits up to vdd/2 away from ``vcm``, and one side of the input
pair cuts off. A bleed device on each input drain sinks half of ``ibias``, so that the cascode and
the load of that side stay on (Design review, finding 13). The preamplifier must then come back near
its static trip point 100 ns after the top plate returns near ``vcm``, at every corner on the
extracted netlist, which the project's row recovery holds. The CDAC's row settling holds the other
side, with the top plate settled 100 ns before each clock.


Sampling
--------

The block samples on the bottom plates. While ``sample`` is high, a transmission gate holds the top
plate at ``vcm``. Half-size dummy devices on the top plate, switched on the opposite phase, take up
its charge injection. While ``sample_d`` is high, the bottom plates of the binary units and of the
terminating unit follow ``vin``. ``sample`` falls a few nanoseconds before ``sample_d``, so the top
plate floats with its charge before any bottom plate moves, and the charge that the gate injects does
not depend on the input.

The 16r stays at ``vss`` while the input is sampled. The input charge therefore belongs to exactly
1024 units, while the DAC reaches 1039, which leaves 15 LSB of range above full scale for the
redundancy.

When tracking starts after ``vin`` has moved by much of full scale, or ``vin`` steps that far early
in tracking, the input gates move the bottom plates faster than the top plate's transmission gate can
hold the top plate at ``vcm``. The top plate follows the bottom plates beyond a rail, further than
the row excursion allows, until the drain junctions of that gate clamp it. The codes are not
affected, since the top plate is back at ``vcm`` long before tracking ends, and the row excursion
does not cover tracking (Corners and specification).


Switching
---------

The first trial goes out with the hand-over. While ``sample_d`` is high, the register already
presents the word with only the 512 raised, and the drivers take their enable from ``sample_d``
alone. On its falling edge each plate goes straight from ``vin`` to ``vrefp`` or ``vss``, and the top
plate stays within vcm ± vdd/2. If every plate fell to ``vss`` first, the top plate would drop to
vcm - vin, which is 1.6 V below ground at full scale. The top-plate gate and its junctions would
conduct there, and the sampled charge would leak away (Design review, finding 1).

The hand-over breaks before it makes. Every input gate opens first, and after a non-overlap of 0.56 ns
to 1.11 ns over the corners (CDAC, Hand-over) every up and down driver engages at once, with both enables taken from
one node through matched paths. No plate is then driven while another floats, and ``vin`` never
drives into a reference (Design review, findings 14 and 17). While every plate floats, the ratio of
the up to the down drivers' strength sets how far the array jumps when they engage, so each up
driver is as strong as its down driver (CDAC, Design).

In every later switching the plates that fall move before those that rise. The CDAC enforces this
order itself, with a delay on each rising bit, because a register built from standard cells behind
level shifters may skew its outputs, which we take as up to 1 ns in either order (Design review,
finding 15).

Each bottom-plate switch scales with its capacitor's weight, so that every bit settles alike. The
width for each unit of weight comes from its budget at ss with three times margin on the time
constant, and not from the kit's minimum device (Design review, finding 19). The drivers settle the
top plate within 0.1 LSB 180 ns after a switching, and the input gates track a full-scale sine at
the Nyquist frequency with a delay worth at most 0.5 LSB (Sizing, Switches).

The project's rows settling, charge, excursion and input_kick hold the switching on the cell
``cdac`` (Corners and specification), and ``make handover`` holds the non-overlap between 0.2 ns and
2 ns at every corner. The CDAC as built meets all four rows on the schematic (CDAC, Design).


Layout
------

The CDAC is to be a common-centroid array on a square grid, where every active unit has a unit on
all eight sides and one full ring of dummy units surrounds the array. Extraction cannot see the
ring, since shorted dummies drop out of LVS, so the tool's own layout rules are to check the
centroid of each bit and the ring on the GDS. The comparator has each matched pair drawn as ABBA in
its own guard ring (Comparator, Layout). ``sar_core`` is to place and route the two cells. Only the
comparator has a layout so far.


Budgets
-------

The budgets divide the limits of the specification among the parts of the block. They are our
estimates, which the documents of the parts compare with the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Item
     - Budget
     - Limit
   * - Area
     - The CDAC array of 35 by 35 sites at a pitch of 3 µm to 5 µm takes 11,000 µm² to
       30,600 µm², and the capm spacing of 0.84 µm sets the floor near 3 µm. The comparator takes
       the 3,446 µm² of its layout. The switch bank took 6,000 µm² to 9,000 µm² with its guard rings
       at 0.42 µm a unit of weight, for 1733 µm of input gates and drivers. Sized, those hold
       763 µm, most of it in the input gates, so the bank takes somewhat less than half of that
       area.
     - 50,000 µm²
   * - Supply current at 200 kS/s
     - The preamplifier takes 15 µA, the CDAC's switching about 7 µA (about 1.4 C V² f), and the
       latch and drivers 3 µA, about 30 µA at ff and 3.6 V.
     - 60 µA
   * - Offset sigma
     - The input pair takes 1.3 mV, the loads 0.6 mV and the latch 0.4 mV through a preamplifier
       gain of 4, which makes 1.5 mV together.
     - 2 mV
   * - Decision time at 1 mV
     - The preamplifier takes 3 ns, and the latch regenerates from 4 mV in about 3 ns at ss.
     - 20 ns
   * - Kickback
     - Under 0.05 LSB at ff from either clock edge for the comparator on an ideal capacitor near
       ``vcm``, with the cascode holding the pair's drains. In ``sar_core`` the top plate sits
       behind the drivers' resistance and moves further, so that the row fails at ss_3v0_125c with
       the top plate near a rail.
     - 0.25 LSB
   * - kT/C noise
     - Under a quarter of the quantization noise (Sizing).
     - none

The offset budget of 1.5 mV is 75 % of the limit. That margin covers the standard error of a
40-sample sigma, which is about 11 %.


Corners and specification
-------------------------

The specification holds every row on the extracted netlists at three corners. Rows with mismatch
samples run them at tt with fixed seeds, and a stretch row is printed but gates nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_3v0_125c
     - ss
     - 3.0 V
     - 125 C
     - high
   * - ff_3v6_m40c
     - ff
     - 3.6 V
     - -40 C
     - low

.. list-table::
   :header-rows: 1
   :widths: 18 24 12 18 28

   * - Row
     - Figure
     - Cell
     - Limit
     - What it holds
   * - offset_sigma
     - ``offset.vos_mv``
     - comparator
     - sigma of 40 samples at most 2.0 mV
     - comparator offset
   * - decision_time
     - ``decision.tdec_ns``
     - comparator
     - at most 20 ns
     - decision time at 1 mV of overdrive
   * - no_missing_codes
     - ``codes.nmc``
     - sar_core
     - mean of 40 samples at least 0.95
     - share of mismatch samples whose extracted weights leave no code missing after calibration
   * - kickback
     - ``kickback.kick_lsb``
     - sar_core
     - at most 0.25 LSB
     - top-plate kickback of one comparison
   * - supply_current
     - ``conversion.idd_ua``
     - sar_core
     - at most 60 µA
     - current of the CDAC and the comparator at 200 kS/s
   * - area
     - ``sar_core.area_um2``
     - sar_core
     - at most 50,000 µm²
     - area of the block
   * - carry_codes
     - ``conversion.carry_err_lsb``
     - sar_core
     - at most 1 LSB
     - largest code error of a transistor-level conversion at codes 127, 128, 255, 256, 383 and 384
   * - range_codes
     - ``conversion.range_err_lsb``
     - sar_core
     - at most 1 LSB
     - the same at codes 0, 1, 511, 512, 1022 and 1023, and at 3 LSB over full scale, which must
       give 1023
   * - enob
     - ``loop.enob``
     -
     - at least 9.3 bit, stretch
     - ENOB from a coherent FFT of the behavioural loop with extracted weights
   * - inl
     - ``linearity.inl_lsb``
     -
     - at most 1 LSB, stretch
     - largest INL after calibration

The project adds rows of its own, which the sign-off judges in the same way.

.. list-table::
   :header-rows: 1
   :widths: 18 24 12 18 28

   * - Row
     - Figure
     - Cell
     - Limit
     - What it holds
   * - recovery
     - ``recovery.recovery_lsb``
     - comparator
     - at most 0.25 LSB
     - shift of the trip point 100 ns after the top plate returns near vcm from the lowest or the
       highest level that the settling bench reports
   * - settling
     - ``settling.settling_error_lsb``
     - cdac
     - at most 0.1 LSB
     - largest error of the top plate 100 ns before the next clock edge, after each switching
   * - charge
     - ``settling.charge_error_lsb``
     - cdac
     - at most 0.25 LSB
     - largest error of the level near vcm at the end of a conversion against the charge that was
       sampled
   * - excursion
     - ``settling.excursion_v``
     - cdac
     - at most 0.3 V
     - how far the top plate goes beyond a rail in the switchings of a conversion, with ``vin``
       held still
   * - input_kick
     - ``settling.input_kick_pc``
     - cdac
     - at most 5 pC
     - largest charge that ``vin`` delivers from the fall of ``sample_d`` to the first clock


Verification
------------

``signoff run signoff/sar_core.toml`` is the sign-off. It runs the kit's DRC, LVS and extraction on
the three cells, simulates the benches on the extracted netlists, plants the faults, and judges
every row. The project writes no runner or judge of its own. Until a cell has a layout, signoff holds
its schematic to each row, and ``signoff/pending`` lists every row that is not met or not built yet.

.. list-table::
   :header-rows: 1
   :widths: 13 22 11 18 18 18

   * - Bench
     - Deck or command
     - Cell
     - Figures
     - Rows
     - State
   * - offset
     - ``benches/offset.sp``
     - comparator
     - ``vos_mv``
     - offset_sigma
     - met on the extracted comparator
   * - decision
     - ``benches/decision.sp``
     - comparator
     - ``tdec_ns``
     - decision_time
     - met on the extracted comparator
   * - recovery
     - ``benches/recovery.sp``
     - comparator
     - ``recovery_lsb``
     - recovery
     - met on the extracted comparator
   * - settling
     - ``seacdac settling`` with ``benches/settling.sp``
     - cdac
     - ``settling_error_lsb``, ``charge_error_lsb``, ``excursion_v``
     - settling, charge, excursion
     - met on the schematic
   * - codes
     - ``seacdac codes``
     - sar_core
     - ``nmc``
     - no_missing_codes
     - met on the schematic
   * - kickback
     - ``benches/kickback.sp``
     - sar_core
     - ``kick_lsb``
     - kickback
     - not built
   * - conversion
     - ``benches/conversion.sp``
     - sar_core
     - ``idd_ua``, ``carry_err_lsb``, ``range_err_lsb``
     - supply_current, carry_codes, range_codes
     - not built
   * - layout
     - the sign-off's drawn checks
     - sar_core
     - ``area_um2``
     - area
     - not laid out
   * - loop
     - a command
     - sar_core
     - ``enob``
     - enob
     - not built
   * - linearity
     - a command
     - sar_core
     - ``inl_lsb``
     - inl
     - not built

The decision and recovery benches also decide after an excursion of ``inn`` to a rail, where a
comparator that has not recovered decides the wrong way (Comparator, Benches). The offset bench
steps its input with ``alter`` and reruns without ``reset``, so that every step of the search tests
the same mismatch draw (Design review, finding 9).

The settling bench converts inputs from the bottom to the top of the range, each with the word's
edges skewed by 1 ns in either order. It checks the level near vcm at the end of each conversion
against the residue that charge conservation predicts, so that charge lost during a switching shows
(Design review, finding 16). It is to convert up to 3 LSB over full scale, drive its sources through
50 Ω and print the charge drawn from ``vin`` at the hand-over (Design review, findings 17 and 18).

The codes bench measures each capacitor's step near vcm and walks the search with those weights. It
prints analog figures beside the 0 or 1 of ``nmc``, so that a bench which printed the same value for
every sample would show.

The kickback bench must include comparisons with the top plate near ``vdd`` at the first step, where
the kickback is largest. The conversion bench drives ``b[10:0]`` from an XSPICE SAR register, the
synthesizable Verilog of the later release run in ngspice through Icarus Verilog. It measures each
capacitor's step on the netlist under judgement in the same run and maps the decisions with those
weights, so that each corner maps with its own extraction and nothing depends on an earlier run. It
averages the supply current from the first clock edge, because the SR latch sits at mid-rail before
the first decision. The stretch rows come from a Python model of the converter that runs the search
on the extracted weights and a comparator offset.

Planted faults
~~~~~~~~~~~~~~

Each planted fault is a patch in ``tests/faults/`` whose first lines say that it is a deliberate test
bug. The sign-off applies it, rebuilds, and requires the check to fail.

.. list-table::
   :header-rows: 1
   :widths: 20 40 25 15

   * - Fault
     - Change
     - Caught by
     - State
   * - small_input_pair
     - the input pair's W cut to a quarter at the same L, since a shorter L could fall below the
       kit's shortest model bin and crash
     - row offset_sigma
     - in the sign-off
   * - no_redundant_weight
     - the 16r deleted from the CDAC template
     - ``make coverage``, which must report codes 128 to 133 and 384 to 389 missing
     - in the sign-off
   * - unit_off_centroid
     - one unit of a bit swapped with a neighbour
     - the centroid rule
     - not written
   * - no_dummy_ring
     - the dummy ring left out
     - the dummy-ring rule
     - not written
   * - reversed_delay
     - the rise delay moved onto the falling path
     - row charge
     - in the sign-off
   * - overlapping_handover
     - the input gates left on after the drivers engage
     - ``make handover``, which must report the drivers engaging before the input gates open
     - in the sign-off

Own checks
~~~~~~~~~~

pytest covers the planner, the mapping, the templates and the parsers, and will cover the layout
rules. Each figure that the sign-off does not simulate is compared once with a hand calculation or a
second simulation. The sigmas of the MIM unit and of the pairs are compared with the model card's
area law (Matching, Hand figures), and the weights of ``seacdac weights`` with the drawn unit counts
(Capacitor weights and the codes bench, Results). The ENOB of the FFT is to be compared with the
quantization limit of a known weight set.

Continuous integration
~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` installs the Python packages, prints ``signoff/pending`` and runs ``make check``, which
runs pytest, builds every netlist and layout from source, runs ``make handover`` and the sign-off. CI fails when the
sign-off says FAIL, and it must end within 60 minutes on two cores. Each issue that adds a bench
reports the time of the whole run, and a step over its budget is shortened before anything else is
added.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on two cores
   * - installation and pytest
     - 3 min
   * - netlists, layouts and LEF
     - 5 min
   * - DRC, LVS and extraction of three cells
     - 10 min
   * - benches at three corners, and two sets of 40 samples
     - 20 min
   * - faults
     - 15 min
   * - whole run
     - 53 min

Measured times
^^^^^^^^^^^^^^

We ran ``.ci/run`` on two clean clones with an empty HOME at the same time on one machine, commit
f96c2b1 under ``taskset -c 2,3`` and commit 6b96f3d under ``taskset -c 0,1``. Later we ran commit
d9471bb, with the break-before-make hand-over, the sized switches and the two faults of the
switching order, on a clean clone under ``taskset -c 0,1`` while other work used the machine's other
cores. Each ended in SIGNOFF OPEN with every failing item on a pending row.

.. list-table::
   :header-rows: 1

   * - Part
     - f96c2b1
     - 6b96f3d
     - d9471bb
   * - installation
     - 29 s
     - 31 s
     - 34 s
   * - pytest
     - 271 s on one core
     - 146 s on two workers
     - 156 s on two workers
   * - netlists and layout
     - 5 s
     - 4 s
     - 3 s
   * - ``make handover``
     -
     -
     - 32 s
   * - sign-off, DRC, LVS, extraction and LEF
     - 9 s
     - 9 s
     - 8 s
   * - sign-off, spec group
     - 912 s
     - 718 s
     - 698 s
   * - sign-off, faults
     - 608 s
     - 236 s
     - 363 s
   * - whole run
     - 30 min 25 s
     - 18 min 56 s
     - 21 min 28 s

In the spec group of 6b96f3d the offset bench's 40 samples took 2 min 19 s, the codes bench's 40
samples 4 min 10 s, and the decision, recovery and settling benches at three corners about 5 min
together, most of it the settling bench's 110 s a corner. The faults are mostly the offset bench
again, with the small input pair. At d9471bb the settling bench runs the hand-over deck too and
takes about 115 s a corner, and the fault reversed_delay runs it again at three corners.

Coming benches
^^^^^^^^^^^^^^

The layouts of the CDAC and of ``sar_core`` bring the benches below. Their times are our estimates
on two cores, which take an extracted netlist at twice the run time of the schematic. Each may take
at most the time in the table. A bench that needs more is shortened before it is added, so that the
whole run stays under 50 minutes, with room under the limit of 60 minutes for a slower machine.

.. list-table::
   :header-rows: 1

   * - Bench or check
     - Estimate
     - What it replaces
   * - DRC, LVS and extraction of ``cdac`` and ``sar_core``
     - 5 min
     - nothing
   * - codes bench on the extracted block, 40 samples
     - 7 min
     - the schematic's run of about 4 min
   * - settling bench on the extracted CDAC at three corners, with 50 Ω sources
     - 7 min
     - the schematic's run of about 4 min
   * - kickback at three corners
     - 2 min
     - nothing
   * - conversion bench with the XSPICE register at three corners, for carry_codes, range_codes and
       supply_current
     - 10 min
     - nothing
   * - the planted faults of the layout rules
     - 2 min
     - nothing

Less the two schematic runs that they replace, these add about 25 minutes to the 21.5 minutes of
commit d9471bb, which makes about 47 minutes. The run then no longer meets our goal of 30 minutes,
which holds for the benches built so far.


References
----------

H. Jia, X. Guo, D. Wu, L. Zhou, J. Luan, N. Wu, Y. Huang, X. Zheng, J. Wu and X. Liu, "A 12-Bit
2.4 GS/s Four-Channel Pipelined ADC with a Novel On-Chip Timing Mismatch Calibration", Electronics,
May 2020. Section 2.2 gives the redundant 16-weight, the 9-bit example whose 128 becomes 134, and the
traversal mapping over intervals of 16.
