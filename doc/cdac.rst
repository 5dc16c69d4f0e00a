CDAC
====

The CDAC is the redundant capacitor array of the converter with its bottom-plate switches. ``seacdac
netlist`` renders it from ``templates/cdac.spice.j2`` and the design file, and ``templates/sar_core.spice.j2``
joins it to the comparator as the block ``sar_core``. The tests are in ``tests/test_cdac.py``.


Design
------

The array has one cap_mim_m3_1 instance per unit, of the unit that ``seacdac size`` chose
(2 µm by 2 µm, 9.24 fF, from the run of ``seacdac size`` at commit a9fbad6 in ``doc/sizing.rst``). The bits take their unit counts from the design file's one table of
weights and bit indices, so b[4] is the 16, b[5] the 16r and b[10] the 512. With the terminating
unit there are 1040 active units, about 9.6 pF on the top plate.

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
     - analog input, sampled on the bottom plates
   * - vrefp
     - input
     - positive reference, vdd in every bench
   * - vcm
     - input
     - top-plate reset level, vdd/2
   * - sample, sample_d
     - input
     - top-plate and bottom-plate tracking phases, high to track
   * - b[10] to b[0]
     - input
     - capacitor word, in that order in the port list
   * - top
     - output
     - the top plate, to the comparator's inn

While ``sample`` is high a transmission gate holds the top plate at vcm. It has half-size dummy
devices on the top plate, switched on the opposite phase, against charge injection. While
``sample_d`` is high the bottom plates of the 1023 binary units and of the terminating unit follow
``vin``, each bit through its input gate, a transmission gate. ``sample`` falls before ``sample_d``,
so the top plate floats with the sampled charge before any bottom plate moves.

Each bit's up driver, a pfet to vrefp, is gated by a NAND of ``late[i]`` and ``enable``, and its
down driver, an nfet to vss, by a NOR of ``late[i]`` and ``enable_b``, where ``late[i]`` is b[i] after
its rise delay. The register presents the first trial's word, with only the 512 raised, while
``sample_d`` is high, so on the hand-over each plate goes straight from ``vin`` to its first-trial
level (Design review, finding 1).

The hand-over breaks before it makes. A two-phase generator of cross-coupled NOR gates makes
``hold`` and ``hold_b`` for the input gates and ``engage`` for the drivers. On the falling edge of
``sample_d`` the input gates open first, and ``engage`` rises only once ``hold`` has fallen. On the
rising edge ``engage`` falls at once, and ``hold`` rises only after a two-inverter copy of
``enable`` has fallen, so the drivers let go before the input gates close. ``enable`` and
``enable_b`` come from ``engage`` through matched paths, an inverter against an always-on
transmission gate of the same devices, each followed by a like inverter, so that the up and down
drivers engage together. ``vin`` therefore never drives into a reference, and ``make handover``
holds the timing at every corner (Hand-over below).

Between the input gates opening and the drivers engaging, every bottom plate and the top plate
float together, and nothing moves. When the drivers engage, the plates that fall and those that
rise pull the floating array in opposite directions, and the ratio of their drivers' strengths sets
how far the whole array jumps before it settles. Near vrefp the 512 barely moves while 528 units
fall, so weak up drivers let the array follow the falling plates and take the top plate below
ground. Each up driver is therefore as strong as its down driver, which makes the pfet three times
wider (Sizing, Switches). With equal widths the top plate fell to -0.79 V at vin = 1026.7 LSB and tt
and lost 18 LSB of charge, in a trial on a scratch netlist at input gates of 0.02 µm and drivers of
0.04 µm a unit. The input gates' channel charge also shifts the floating array as they open, which
takes the 512's bottom plate to -0.39 V at vin = 0 and tt and the top plate with it to 1.26 V,
without touching the charge on the top plate, in the run of ``doc/review/switching.py`` at commit
726e810 (Top of the range below).

A rising bit reaches its drivers only after a delay, and a falling bit at once, so that in every
switching the plates that fall move before those that rise. Where the search drops one capacitor
and raises the next, a rising plate that led the falling one would take the top plate above vdd,
where the top-plate gate conducts (Design review, finding 15). b[i] drives an inverter whose
nfet is long and narrow, and whose output ``slow[i]`` carries an nfet as a MOS capacitor. A rising
bit discharges ``slow[i]`` slowly through that nfet, a falling bit charges it at once through a wider
pfet, and a second inverter gives ``late[i]``. The delay is the same circuit in every bit and must
exceed the skew between the register's outputs, which we take as up to 1 ns in either order. The
larger bits are slower, since their NAND and NOR load ``late[i]`` more. Every switching after the
first trial waits for the delay, which shows in its settling time.

The 16r has no input gate. Its driver is an inverter on its NAND, with both the pfet to vrefp and
the nfet to vss on ``up_b[5]``, so its plate sits at vss until ``sample_d`` falls and b[5] is high,
and never floats. The terminating unit samples ``vin`` through its own input gate and falls to vss
through an nfet on ``enable``, with the same timing as the bits.

Every switch grows with its bit's weight, so that every bottom plate sees the same RC and every bit
settles alike, down to the kit's minimum device of 0.42 µm by 0.5 µm, which the small bits keep.
``seacdac size`` picks the width of each kind of switch per unit of weight from its budget at ss,
3.0 V and 125 C with three times margin on the time constant. The drivers settle the top plate
within 0.1 LSB 180 ns after a switching, and the input gates track a full-scale sine at the Nyquist
frequency with a delay that moves the sample by at most 0.5 LSB (Sizing, Switches). The switches
were 0.42 µm a unit of weight before, scaled up from the kit's minimum (Design review, finding 19).
The bank's input gates and drivers now hold 763 µm of thick-oxide width against 1733 µm, from the
report of ``make size`` at commit b0702f2. The delay and the inverter after it are the same in every
bit. The sizes live in the ``[switch]`` table of the design file, which ``src/seacdac/cdac.py`` and
``seacdac size`` fill.

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Length
   * - input gate, nfet and pfet, per bit and for the terminating unit
     - 0.36 µm a unit of weight
     - 0.5 µm
   * - up driver, pfet, per bit
     - 0.015 µm a unit of weight
     - 0.5 µm
   * - down driver, nfet, per bit and for the terminating unit
     - 0.005 µm a unit of weight
     - 0.5 µm
   * - NAND and NOR devices, per bit
     - 0.42 µm for each 64 units
     - 0.5 µm
   * - delay, nfet per bit
     - 0.42 µm
     - 4 µm
   * - delay, pfet per bit
     - 2 µm
     - 0.5 µm
   * - delay, nfet MOS capacitor per bit
     - 4 µm
     - 4 µm
   * - inverter after the delay, nfet and pfet, per bit
     - 2 µm and 4 µm
     - 0.5 µm
   * - top-plate gate, nfet and pfet
     - 10 µm and 20 µm, dummies half of that
     - 0.5 µm
   * - complement of sample, nfet and pfet
     - 2 µm and 4 µm
     - 0.5 µm
   * - complement of sample_d, the inverter of enable_head, the inverters of the delayed copy of
       enable, nfet and pfet
     - 0.42 µm and 0.84 µm
     - 0.5 µm
   * - NOR gates of hold and engage, nfet and pfet
     - 0.42 µm and 1.68 µm
     - 0.5 µm
   * - always-on transmission gate to enable_b, nfet and pfet
     - 0.42 µm and 0.84 µm
     - 0.5 µm
   * - inverters of enable and enable_b, nfet and pfet
     - 4 µm and 8 µm
     - 0.5 µm
   * - buffers of hold_b and hold, nfet and pfet
     - 20 µm and 40 µm
     - 0.5 µm

A device that its width per unit makes narrower than 0.42 µm keeps that minimum.

Every device is an nfet_g5v0d10v5, a pfet_g5v0d10v5 or a cap_mim_m3_1 unit, and every logic level
of ``sample``, ``sample_d`` and ``b[10:0]`` is at vdd. The enables and complements are made inside
the cell.

A device wider than 5 µm is split into fingers of at most 5 µm. Every transistor of the CDAC and of
the comparator carries the areas and perimeters of its drain and source, ``ad``, ``as``, ``pd`` and
``ps``, from its fingers, so that the schematic has the junction capacitance of a layout. Each
diffusion is 0.29 µm long, as the kit's Magic generator draws it, and a diffusion between two fingers
is shared by both. ``junctions`` in ``src/seacdac/netlist.py`` computes them, and
``tests/test_cdac.py`` holds them to Magic's extraction of the comparator. netgen ignores these
properties, and ``signoff run signoff/sar_core.toml --only lvs`` passed on the comparator at commit
a97ff59.

The settling bench (Settling below) gives these figures for the CDAC as built, from
``signoff sim -j 3 signoff/sar_core.toml settling --schematic`` at commit 726e810, with ``vin`` and
``vrefp`` through 50 Ω. The first trials' times come from its log of each switching.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.3 V, 27 C
     - ss, 3.0 V, 125 C
     - ff, 3.6 V, -40 C
   * - Error at the check (LSB)
     - 0.00036
     - 0.0072
     - 0.00032
   * - Slowest settling time (ns)
     - 36.6
     - 53.3
     - 22.6
   * - Slowest first trial (ns)
     - 30.8
     - 33.9
     - 19.6
   * - Charge error (LSB)
     - 0.0073
     - 0.0253
     - 0.0064
   * - Lowest top plate (V)
     - 0.0081
     - 0.0171
     - 0.0024
   * - Highest top plate (V)
     - 3.2856
     - 2.9898
     - 3.5844
   * - Largest charge from vin at the hand-over (pC)
     - 1.146
     - 1.039
     - 1.277
   * - Largest charge from vrefp in a conversion (pC)
     - 26.4
     - 28.6
     - 24.0
   * - Largest charge from vdd in a conversion (pC)
     - 12.6
     - 11.9
     - 14.4
   * - One LSB on the top plate (mV)
     - 3.160
     - 2.874
     - 3.444

The rows ``settling``, ``charge``, ``excursion`` and ``input_kick`` are met on the schematic at every
corner, and with ``vin`` held still the top plate stays between the rails. When tracking starts after
``vin`` has moved by much of full scale, it does not (Design of the block, Sampling). The slowest
switching is the 512's fall and the 256's rise at 341.7 LSB at tt and ff, and the 64's fall and the
32's rise at 512.3 LSB at ss. Each corner took about 2 minutes of one core, 6 s to 8 s of it for the
weights.

The narrower switches settle more slowly than the 0.42 µm a unit before, whose slowest switching took
7.2 ns at tt, 12.3 ns at ss and 4.5 ns at ff with ideal sources (the same command at commit c0f041f).
That is still less than a third of the 180 ns to the check. At 200 kS/s the largest charges from vrefp
and vdd are 5.7 uA at ss and 2.9 uA at ff.

``sar_core`` puts the top plate on the comparator's inn and vcm on its inp, with the ports of
Design of the block, Cells and ports.


Coverage of the netlist
-----------------------

``make coverage`` runs ``seacdac plan --from build/netlists/cdac.spice --error 128=+6
--every-code``. It reads the unit counts of every bit from the rendered netlist and fails unless
every code is reached with the 128 at 134 LSB, the case of the paper. The planted fault
``tests/faults/no_redundant_weight.patch`` deletes the 16r from the template, and the sign-off
rebuilds the netlists with it and requires ``make coverage`` to fail with codes 128 to 133 and
384 to 389 missing. The sign-off run inside ``.ci/run`` at commit cbe8088 reported
``pass no_redundant_weight: the command exited with 2 and printed 'codes missing (128-133, 384-389'``.


Settling
--------

After each switching the top plate must lie within 0.1 LSB of its final value 100 ns before the
next clock edge. The comparator's preamplifier needs about that long at ss to come back from a large
step (Design of the block, Comparator), so a plate that still moves then shifts the decision. The
floating top plate must also keep the charge that it sampled. A review of the schematic of commit
3b7d460 found that it lost charge during a switching. At the hand-over a bottom plate floated and
the top plate dipped below ground, and when a rising plate led a falling one the top plate overshot
vdd. Design describes the repair. A later review found that the input gates then overlapped the
drivers, so that ``vin`` drove into the references at the hand-over (Design review, finding 17). One
bench covers all of this, and four of the project's rows in ``signoff/sar_core.toml`` judge its
figures on the cell ``cdac``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``settling``
     - ``settling.settling_error_lsb``
     - at most 0.1 LSB
   * - ``charge``
     - ``settling.charge_error_lsb``
     - at most 0.25 LSB
   * - ``excursion``
     - ``settling.excursion_v``
     - at most 0.3 V
   * - ``input_kick``
     - ``settling.input_kick_pc``
     - at most 5 pC

Bench
~~~~~

The bench is a command bench of signoff. For each corner it runs ``seacdac settling`` on the cell's
netlist and signoff's header, which measures the weights and the top plate's scale near vcm as the
weights bench does (Capacitor weights and the codes bench, Design), and then runs
``benches/settling.sp`` and ``benches/handover.sp`` on the same netlist and header, each in a folder of
its own with one thread. It puts each deck together as signoff does, with the deck's title line, then
the header, then the cell netlist, then the deck's body. The code is in ``src/seacdac/settling.py``.

The deck drives ``cdac`` through seven conversions of 333 ns cycles. ``vin`` and ``vrefp`` come
through 50 Ω each, as from an input driver and a reference buffer (Design of the block,
Converter), so that a switching that draws current where it should not moves them. ``vrefp``
equals ``vdd`` and ``vcm`` is ``vdd/2`` from an ideal source, and one LSB of input is vrefp/1024. Each
conversion tracks
for 300 ns, ``sample`` falls 5 ns before ``sample_d``, and the word follows an ideal search of a
fixed input in the order 512, 256, 128, 64, 32, 16, 16r, 8, 4, 2, 1. A conversion has 11
switchings, the first trial on the falling edge of ``sample_d`` and one for each later step of the
search, which raises the next capacitor and lowers the one before when the search dropped it. The
1 is up at the end of every conversion, so each ends within 1 LSB of vcm.

Where one capacitor falls and another rises, the register's edges may skew. Each input therefore
runs twice, once with the rising edge 1 ns ahead of the falling one and once 1 ns behind it. A
switching happens at the middle of its last 1 ns edge, and the earlier edge starts 1 ns before that
one.

.. list-table::
   :header-rows: 1

   * - Conversion
     - vin (LSB)
     - Rising edge
     - Capacitors kept, from the 512 to the 2
     - What it covers
   * - 0, 1
     - 0.3
     - ahead, behind
     - none
     - the first trial from the bottom of the range, and each capacitor falling as the next rises
   * - 2, 3
     - 1026.7
     - ahead, behind
     - all but the 8 and the 4
     - the first trial from 3 LSB over full scale, as the range rows convert it (Design review,
       finding 18), and the 8 falling as the 4 rises
   * - 4, 5
     - 341.7
     - ahead, behind
     - 256, 64, 16 and 4
     - a search that keeps and drops capacitors in turn
   * - 6
     - 512.3
     - at the same time
     - 512
     - the reference, whose first trial lies 0.3 LSB below vcm

The design gives the DAC about 280 ns of each cycle (Design of the block, Converter), so the next
clock edge comes 280 ns after a switching, and the bench reads the plate 180 ns after it. The end of
a cycle is read 2 ns before the next switching, which leaves 0.5 ns before the earliest edge of that
switching can start.

The bench runs the seven conversions twice, first at the converter's cycle and then with every word
held for 1 us. The final value of a switching is the plate at the end of its 333 ns cycle plus the
change that the long hold adds after the same time. Both parts are differences within one transient.
We do not compare the two transients directly, because the solver loses slightly different charge
from the floating top plate in each, which read as up to 0.02 LSB in our trials at tt. One LSB on
the top plate is the difference between the first trials at 0.3 LSB and at 1026.7 LSB over the
difference of their inputs, so it includes the top plate's parasitic capacitance.

The charge that a source delivers is the integral of its current. The deck takes it from ``vin``
from 1.5 ns before the fall of ``sample_d`` to the first clock, 280 ns later, which is the row
``input_kick``. It takes the charge from ``vrefp`` over each switching and over each conversion, and
that from ``vdd`` over each conversion, from 0.5 ns before the rise of ``sample`` to 0.5 ns before
the next one. Conversion 0 starts in tracking, so its charge from ``vdd`` leaves out the gates'
rising edges.

The deck prints its settling figures, then a line for each switching and for each conversion, and
one for the reference. ``seacdac settling`` reads them all.

.. list-table::
   :header-rows: 1

   * - Line
     - Gives
   * - switching
     - the error at the check, settling time and drift of the switching, the word at the end of its
       cycle, the lowest and highest top plate from 1.5 ns before it to the end of its cycle, and
       the charge from ``vrefp`` over the same time
   * - conversion
     - the input and vrefp 0.5 ns before the fall of ``sample``, the word at the end read back from
       the bit sources, the settled level of the last switching, the lowest and highest top plate
       from then to the end of the conversion, and the charges from ``vin``, ``vrefp`` and ``vdd``
   * - reference
     - the word and the settled level of the reference conversion's first trial

ngspice's ``echo`` prints six digits, which in volts would round a level near vcm to 0.003 LSB. The
deck therefore prints those levels in millivolts from vcm.

Figures
~~~~~~~

``seacdac settling`` prints every figure as ``name = number``, after a log of the weights, each
switching and each conversion with its charge error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settling_error_lsb``
     - the largest distance of the plate from its final value 180 ns after a switching, over all 77
       switchings, in LSB
   * - ``settling_time_ns``
     - the longest time from a switching until the plate stays within 0.1 LSB of its final value
   * - ``hold_drift_lsb``
     - the largest change of the plate from the end of a cycle to the end of the long hold, in LSB
   * - ``top_lsb_mv``
     - one LSB of the input on the top plate
   * - ``charge_error_lsb``
     - the largest distance of a conversion's end level from the level that charge conservation
       predicts, in LSB
   * - ``top_low_v``, ``top_high_v``
     - the lowest and highest top plate over every switching
   * - ``excursion_v``
     - how far the top plate goes beyond a rail, the largest of 0, vss less ``top_low_v`` and
       ``top_high_v`` less vdd
   * - ``input_kick_pc``
     - the largest size of the charge from ``vin`` at the hand-over over the seven conversions
   * - ``vrefp_charge_pc``, ``vdd_charge_pc``
     - the largest charge from ``vrefp`` and from ``vdd`` in a conversion
   * - ``inputs_off_ns`` and the four figures of the hand-over
     - from ``benches/handover.sp``, in Hand-over below
   * - ``simulation_s``
     - the seconds of the three ngspice runs

The charge figure compares levels near vcm only. The first trial of the reference conversion gives
the level at zero residue, and each conversion's end level should lie the scale times its residue
above it. The residue is the sum of the measured weights of the capacitors up in the word less the
input in LSB.

.. code-block:: text

   zero      = first-trial level of the reference - scale * (weight of the 512 - its input)
   predicted = zero + scale * (sum of the weights up in the end word - input)
   error     = (end level - predicted) / scale

The scale and the weights are those that ``seacdac settling`` measured near vcm, and the inputs are
in LSB. Every conversion ends within about 1 LSB of vcm, so the top plate's own nonlinearity far
from vcm does not enter. A predicted residue more than 2 LSB from zero means that the bench's words
are wrong, and the command then fails. The log gives each conversion's signed error.

signoff fails a figure that meets a lone maximum only by being negative, so the excursion is clipped
at 0 and the two voltages are printed beside it.

The command exits with status 2 when ngspice logs an error, when a transient stops early, when a
line is missing, printed twice or garbled, when a number is not finite, when a residue lies too far
from zero, and when the deck's vrefp differs from the header's vdd.

We run the solver at reltol = 2e-4 with Gear integration, and kept both for the new conversions. At
the default reltol of 1e-3 the solver alone moved the top plate by about 0.1 LSB after the 512 fell
at tt, and the trapezoidal rule stalled at the first trial at vin = 0.3337 vdd at tt. At 1e-4 the
transient at ff crawled for over 10 minutes once the widest switches took their exact width of
215.04 µm instead of 215 µm. The transient at the converter's cycle takes steps of at most 2 ns,
with which the bench reads a tail of 20 ns about 2 % low. The transient with long holds takes steps
of at most 10 ns.

Results
~~~~~~~

Each figure comes from ``signoff sim -j 3 signoff/sar_core.toml settling --schematic`` at commit
88a6d88, on the netlist of ``make netlists``, which is the CDAC of commit 3b7d460 before any repair.
That bench drove ``vin`` and ``vrefp`` from ideal sources and converted up to 1023.7 LSB. The
figures of the CDAC as built are in Design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.3 V, 27 C
     - ss, 3.0 V, 125 C
     - ff, 3.6 V, -40 C
   * - Error at the check (LSB)
     - 0.00031
     - 0.0066
     - 0.00032
   * - Slowest settling time (ns)
     - 1.54
     - 2.38
     - 1.05
   * - Largest drift over the hold (LSB)
     - 0.00025
     - 0.0054
     - 0.00026
   * - One LSB on the top plate (mV)
     - 3.143
     - 2.875
     - 3.409
   * - Charge error (LSB)
     - 6.54
     - 0.487
     - 55.1
   * - Lowest top plate (V)
     - -0.759
     - -0.765
     - -0.644
   * - Highest top plate (V)
     - 4.093
     - 3.733
     - 4.348
   * - Excursion beyond a rail (V)
     - 0.793
     - 0.765
     - 0.747

The slowest switching is the first trial at 1023.7 LSB at every corner. The row ``settling`` is met
with a margin of 0.093 LSB at ss, while ``charge`` and ``excursion`` fail at every corner.

The conversions that lose charge are those whose top plate leaves the rails. The table gives each
conversion's signed charge error in LSB from the same runs.

.. list-table::
   :header-rows: 1

   * - Conversion
     - tt
     - ss_3v0_125c
     - ff_3v6_m40c
     - Where the top plate goes beyond a rail
   * - 0, vin = 0.3 LSB, rising edge ahead
     - -2.54
     - -0.255
     - -55.1
     - above vdd as the 256 rises ahead of the 512's fall, up to 4.35 V at ff
   * - 1, vin = 0.3 LSB, rising edge behind
     - +0.005
     - +0.005
     - +0.008
     - nowhere
   * - 2, vin = 1023.7 LSB, rising edge ahead
     - +6.30
     - +0.472
     - +11.46
     - below ground at the first trial, down to -0.76 V at tt
   * - 3, vin = 1023.7 LSB, rising edge behind
     - +6.54
     - +0.487
     - +11.74
     - below ground at the first trial
   * - 4 and 5, vin = 341.7 LSB
     - 0.000
     - -0.001
     - +0.003
     - nowhere
   * - 6, vin = 512.3 LSB
     - 0.000
     - 0.000
     - 0.000
     - nowhere

The review found the top plate at -0.76 V at tt near vrefp, and up to 6 LSB of lost charge at tt and
14 LSB at ff near vrefp. The bench agrees at tt. At ff it reads 11.7 LSB near vrefp, and we have not
traced the difference from the review's 14 LSB. The largest loss at ff comes from the overshoot
above vdd at 0.3 LSB, where the plate reaches 4.35 V as the 256 rises ahead of the 512's fall.

The three corners ran at once on the shared machine in 76 s of wall time. In each, the weights took
6 s, and the bench took 61 s at tt, 61 s at ss and 68 s at ff. The bench of three conversions at
commit 3b7d460 took 38 s at tt alone, from ``signoff sim signoff/sar_core.toml settling --schematic
--corner tt``.

Against a hand figure
~~~~~~~~~~~~~~~~~~~~~

``doc/review/settling_rc.py`` adds a bit's rise delay to the time constant of its bottom-plate
switch. It takes both from the rendered ``cdac`` netlist and ngspice operating points at one corner.
Each driver's on-resistance is 10 mV over its drain current with the gate at the rail, and times the
bit's capacitance, from an AC run of the unit at 1 MHz, it gives the bit's time constant. The delay
is the charge that takes slow[i] from vdd down to the threshold of the late inverter, over the
saturation current of the long nfet.

.. code-block:: text

   delay = C(slow[i]) * (vdd - threshold) / I(long nfet)

The threshold is the operating point of the late inverter with its input on its output, and the
current is that of the long nfet with its gate and drain at vdd. The capacitance is an AC reading at
1 MHz of slow[i] with every device on it and b[i] high, taken halfway between vdd and the threshold.
Every bit has the same delay devices, so every bit has the same hand delay.

A hand settling time is the delay plus the time constants that take a step to 0.1 LSB. The bench's
slowest switching at every corner is the 256 rising 1 ns after the 512 falls, in conversion 1, and
not a step of 512 LSB, since the 512 rises while the input is tracked and never at a switching. We
therefore compare that switching with the delay plus ln(2560) = 7.85 time constants of the 256's
pfet. To check the delay by itself we also take the bench's slowest switching in which the 1 rises
alone. Its step of 1 LSB settles in ln(10) = 2.3 time constants, so the delay makes most of that
figure.

The hand figures come from ``.venv/bin/python doc/review/settling_rc.py --corner CORNER`` at commit
413b23c, and the bench's from ``signoff sim -j 3 signoff/sar_core.toml settling --schematic`` at
commit 726e810, whose logs ``doc/review/settling_fixtures.sh`` keeps in
``tests/fixtures/settling_schematic.txt`` and ``tests/fixtures/settling_switchings.txt``. The
script compares the bench's slowest switching with the delay plus the time constants of the rising
bit's pfet for its step, and the slowest lone rise of the 1 with the delay plus ln(10) of its
pfet's time constants.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest switching
     - Hand (ns)
     - Bench (ns)
     - Bench over hand
     - 1 rising alone, hand (ns)
     - 1 rising alone, bench (ns)
     - Bench over hand
   * - tt
     - the 256 rising as the 512 falls, 341.7 LSB
     - 38.18
     - 36.60
     - 0.96
     - 4.45
     - 6.83
     - 1.53
   * - ss_3v0_125c
     - the 32 rising as the 64 falls, 512.3 LSB
     - 54.99
     - 53.31
     - 0.97
     - 8.00
     - 11.82
     - 1.48
   * - ff_3v6_m40c
     - the 256 rising as the 512 falls, 341.7 LSB
     - 22.66
     - 22.56
     - 1.00
     - 2.61
     - 4.20
     - 1.61

The slowest switching now lies within 4 % of its hand figure at every corner, since the narrower
drivers make the time constants, which the hand figure has exactly, most of it. The lone rise of the
1 takes 1.48 to 1.61 times its hand figure, outside a factor of 1.4, where it took 1.19 to 1.26
times with the wider switches. Its own switch is the kit's minimum device as before, and we have not
traced what adds the time. ``tests/test_review.py`` holds the slowest switching at ss within a
factor of 1.4 and keeps the comparison of the 1 as a listed miss. A test holds that the slowest
switching of the second fixture takes the time of the first at every corner.

Hand-over
~~~~~~~~~

``benches/handover.sp`` holds the first trial's word, with only the 512 up, and ``vin`` at vdd/2,
takes ``sample_d`` low at 20 ns and high again at 70 ns, and reads where the inner nets cross vdd/2.
The gap at the hand-over runs from the later of ``hold`` falling and ``hold_b`` rising to the first
driver's gate, of the 512's ``up_b`` and the other bits' ``down`` and ``enable`` for the terminating
unit. The skew is the spread of those drivers. At the rising edge the gap runs from the last driver
letting go to the first input gate closing. ``seacdac handover`` runs the deck at each corner and
exits 1 unless the hand-over's gap lies between 0.2 ns and 2 ns and the rising edge's is at least
0.2 ns. Under 0.2 ns the slowest input gate may still conduct as the first driver engages, and over
2 ns the first trial loses settling time for nothing. ``make check`` runs it as ``make handover``,
and ``seacdac settling`` prints the same figures.

The figures come from the logs of ``signoff sim -j 3 signoff/sar_core.toml settling --schematic`` at
commit 726e810, in ns from the middle of the edge of ``sample_d``.

.. list-table::
   :header-rows: 1

   * - Edge
     - tt
     - ss_3v0_125c
     - ff_3v6_m40c
   * - input gates open
     - 1.82
     - 2.62
     - 1.41
   * - gap to the first driver
     - 0.77
     - 1.11
     - 0.56
   * - spread of the drivers
     - 0.07
     - 0.11
     - 0.07
   * - gap from the last driver letting go to the first input gate closing
     - 1.64
     - 2.30
     - 1.24
   * - spread of the drivers letting go
     - 0.28
     - 0.37
     - 0.20

The 50 % points stand for the devices' thresholds. An input nfet at ``vin`` = 0 stops conducting
only when ``hold`` falls below its threshold, 0.79 V in the first bin of the tt model card, and a
driver's pfet starts when ``up_b`` falls 1.01 V below vrefp, so the devices' own gap is shorter than
the table's by part of an edge. We did not measure it at the thresholds.

Charges against hand figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the input gates open, the channel charge ``Cox W L (vdd - |Vt|)`` of the device that conducts
leaves through both ends, the nfets' near ground and the pfets' near vrefp, which have the same
widths. Half of it goes back into ``vin`` where both ends are held alike, and all of it where the
bottom plates float, as they do once the top plate has opened, and the gate's overlap onto ``vin``
adds the overlap capacitance times vdd. ``doc/review/charges.py`` takes the input gates' widths
from the rendered netlist and the oxide thickness, threshold and overlap from the first bin of the
kit's tt model cards, and gives that range. Raising the 512 alone from ground draws from vrefp its
capacitance times vrefp less the top plate's rise, 512/1040 of vrefp.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Hand
     - Bench
   * - charge from vin at the hand-over, vin = 0.3 LSB, nfets (pC)
     - 0.689 to 1.713
     - 1.146
   * - charge from vin at the hand-over, vin = 1026.7 LSB, pfets (pC)
     - -0.620 to -1.477
     - -0.858
   * - charge from vrefp as the 512 rises at vin = 0.3 LSB (pC)
     - 7.93
     - 8.55

The bench's figures come from ``tests/fixtures/settling_charges.txt``, which
``doc/review/settling_fixtures.sh`` wrote from the same run at commit 726e810, and the hand figures
from ``.venv/bin/python doc/review/charges.py build/netlists/cdac.spice`` at commit 6c2113f. Each
bench figure lies in its range with its sign, positive where the nfets
return electrons to ``vin`` and negative where the pfets return holes. The range is about 2.4 times
wide, so half or twice the bench's figure falls outside it. The charge from vrefp lies 8 % above
the hand figure, since the 512's bottom plate adds its junctions. ``tests/test_review.py`` holds the
charges from ``vin`` in their ranges and the charge from vrefp within a factor of 1.4, where half or
twice it would fail.

Top of the range
~~~~~~~~~~~~~~~~

The first trials near vrefp lie below the line through mid-range first trials, because the
top-plate gate's half-size dummies turn on and off as the top plate crosses their thresholds, a
capacitance that depends on the voltage (Design review, finding 20). ``doc/review/switching.py`` at
commit 726e810 at tt gives the first trial's distance from the line through the trials at 0.375
and 0.625 of vrefp, on ``build/netlists/cdac.spice`` and on a copy without the two dummies
(``grep -v top_dummy``).

.. list-table::
   :header-rows: 1

   * - vin over vrefp
     - With the dummies (LSB)
     - Without them (LSB)
   * - 0
     - -0.04
     - -0.02
   * - 0.25
     - -0.03
     - -0.00
   * - 0.875
     - -0.27
     - -0.01
   * - 0.99
     - -0.40
     - -0.01
   * - 1
     - -0.41
     - -0.01

Decisions near vcm see the same charge as at sampling, so the codes and the row ``charge`` do not
move. We keep the dummies, which cancel the top-plate gate's charge injection, and the comparator's
input pair, which adds the same kind of capacitance in ``sar_core``, is to be measured the same way
once the block is laid out.

Planted faults
~~~~~~~~~~~~~~

Two planted faults of ``signoff/sar_core.toml`` guard the switching order (Design review, finding
21). Each is a patch of the template under ``tests/faults/``, and we ran each on the schematic at
commit 726e810 through ``seacdac settling`` with signoff's headers and ``seacdac handover``, on
netlists rendered from the patched template.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it changes
     - Caught by
     - Figures at tt, ss and ff
   * - ``reversed_delay``
     - the long nfet and the wide pfet of every bit's delay swap places, so the rising plate leads
     - the row ``charge``
     - charge error 1.57, 3.63 and 2.17 LSB, excursion 0.76, 0.68 and 0.84 V, settling row met
   * - ``overlapping_handover``
     - ``engage`` no longer waits for ``hold``, and ``hold`` waits for the delayed copy of
       ``enable`` alone, so the input gates open after the drivers engage
     - ``make handover``, which must print "hand-over fault: the drivers engage"
     - gap -1.25, -1.83 and -0.97 ns

The overlapping hand-over no longer fails any row. At ff it draws 1.33 pC from ``vin``, against
1.28 pC without the fault, since the narrow drivers pass little current in a nanosecond of
overlap, and the top plate stays between the rails. The overlap that drew 66 pC to 80 pC came with
drivers of 0.42 µm a unit (Design review, finding 17). The row ``input_kick`` therefore no longer
tells the two hand-overs apart, and the hand-over's own check guards the order. The sign-off inside
``.ci/run`` at commit ed3a315 caught both faults, reversed_delay with ``charge/schematic`` at
3.63 LSB at ss, and overlapping_handover with "hand-over fault: the drivers engage".

Tests
~~~~~

``tests/test_settling.py`` runs the deck on stand-in CDACs of ideal elements, where each bottom
plate follows its drive through one resistor. With one slow branch among fast ones, the top plate
settles after each switching as a sum of exponentials, one from each edge, whose sizes follow from
the word sequence, so the test knows each figure beforehand.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - What the test holds
   * - every branch at 0.05 ns
     - the settling figures near zero, one LSB of vdd/1040, each conversion's input, vrefp, end word
       and end level, the reference's level, the peaks that the skewed edges give, and a charge error
       below 0.005 LSB with the stand-in's exact weights and scale
   * - every bottom plate sampling 1.001 vin
     - each conversion's charge error within 0.005 LSB of the hand figure 0.001 (512.3 - vin), which
       is -0.514 LSB at 1026.7 LSB
   * - the 256 slow enough for 0.095 LSB, and for 0.105 LSB, at the check
     - the figure within 3 % on either side of the limit
   * - the 512 slow, worst at the second switching, and the 1 slow, worst at the last
     - the worst switching found early and late in a conversion
   * - the 256 at 60 ns
     - the tail after the cycle in the figure
   * - no cell, and a cell whose plates ignore vin
     - a failed run

A stand-in of ideal elements has no MIM units, so the weights bench cannot run on it. The whole
command therefore runs only on the schematic, in signoff. ``tests/test_settling_figures.py`` holds
the reading of the log and the figures on logs written by the test.

.. list-table::
   :header-rows: 1

   * - Case
     - What the test holds
   * - a charge error of 0.249 and 0.251 LSB, of either sign
     - the figure on the right side of 0.25 LSB
   * - errors of 0.4 and -0.2 LSB on two conversions, in both orders
     - the larger found, and each signed error logged
   * - the reference's first trial 0.3 LSB high
     - every end read 0.3 LSB low
   * - the top plate 0.299 V and 0.301 V beyond vss, and beyond vdd
     - the excursion on the right side of 0.3 V
   * - unequal lows and highs on two conversions, in both orders, with either rail the worse
     - the lowest, the highest and the excursion
   * - a top plate within both rails
     - an excursion of 0, never negative
   * - the 8 left up at 1026.7 LSB, a word beyond the capacitors, vrefp other than vdd
     - a failure
   * - a figure or line missing, printed twice or garbled, a number that is not finite, no
       reference line or two, and an empty log
     - a failure naming the line
   * - a netlist without ``cdac``, and an ngspice error in the bench
     - exit status 2, or the error of the run
   * - the command on a written log, with the weights of the design
     - every figure printed once as ``name = number``, in order, and the log of each conversion
   * - a charge from vin of 4.999 pC and 5.001 pC, of either sign
     - ``input_kick_pc`` on the right side of 5 pC
   * - charges from vin of unequal size and opposite sign on two conversions, in both orders
     - the conversion with the larger size found, with its sign
   * - a hand-over gap of 0.199, 0.201, 1.999 and 2.001 ns, and a gap at the rising edge of 0.199 and
       0.201 ns
     - a hand-over fault past each bound and none inside
   * - a hand-over log with a figure missing, printed twice or garbled, and an ngspice error in the
       hand-over bench
     - a failure naming the figure, or the error of the run
   * - ``seacdac handover`` on written logs, with a gap past a bound at one corner, and an unknown
       corner
     - exit status 1 with the fault of that corner, or a failure naming the corner
   * - a limits file that is missing, garbled, without a corner's supply or with unlike resistor
       and capacitor corners
     - a failure

``tests/test_settling.py`` takes about 35 s on one core, where the three conversions of the earlier
bench took 10 s, and ``tests/test_settling_figures.py`` takes 3 s.

Limits
~~~~~~

The top plate carries no comparator here, so the comparator's input capacitance and kickback are
missing, and the row ``kickback`` covers the latter. ``vin`` and ``vrefp`` come through 50 Ω, a
resistance and no more, while a real buffer has its own bandwidth, and ``vcm`` is an ideal source.
The tracking phase is 300 ns, shorter than the converter's 1 us. The schematic has no wiring resistance,
which the extracted CDAC will add. The words follow an ideal search, not the comparator's
decisions. The check at 180 ns assumes that the register switches the word 53 ns after the clock
edge. The skew of 1 ns is an assumption about the register, whose layout does not exist yet. The
charge figure rests on weights from a second ngspice run on the same netlist and header, and the
inputs, printed to six digits, carry up to 0.002 LSB of rounding.


Sign-off of the schematic
-------------------------

Neither ``cdac`` nor ``sar_core`` has a layout yet. Both stand in ``signoff/sar_core.toml`` as
``[[cell]]`` entries with their port order and ``layout = ""``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port order
   * - ``cdac``
     - vdd vss vin vrefp vcm sample sample_d b[10] to b[0] top
   * - ``sar_core``
     - vdd vss vin vrefp vcm ibias sample sample_d clk b[10] to b[0] outp outn

With ``layout = ""`` the drawn checks leave the cell out with a note, and a row on the cell fails with
a note that the schematic meets it, while the item ROW/schematic holds the schematic to the row.
``signoff run signoff/sar_core.toml -j 3 -v`` at commit bfd32f7 prints, among its other lines, the
following.

.. code-block:: text

   note: not laid out, so not checked: cdac, sar_core
   fail settling: cdac has no layout yet; met on the schematic [open: settling bench not yet run on the extracted CDAC, which has no layout yet]
   pass settling/schematic: 0.00675057 LSB (at most 0.1) at ss_3v0_125c; 3 values from 0.00030819 to 0.0067506
   SIGNOFF OPEN sar_core (not signed off): 5 passed; open: spec; not applicable: lock, rebuilt, goals

The first line appears under each of drc, lvs, pex and lef. Without ``layout = ""`` the cell takes
the library's default ``build/gds/{cell}.gds``. We ran a copy of the configuration without that line
for ``cdac``, with ``--only spec,drc``, and signoff then reports the missing file instead.

.. code-block:: text

   error cdac: layout of cdac: there is no file build/gds/cdac.gds
   error settling: 3 of 3 runs gave no value: at tt, layout of cdac: there is no file build/gds/cdac.gds

That is what the earlier trial with a ``sar_core`` schematic saw. The command therefore does what its
help says once a cell has ``layout = ""``, and the pending list needs no row for the tool.

The drawn rows of ``cdac`` and ``sar_core`` left ``signoff/pending``, since nothing fails under them
now. Before they left, ``signoff run signoff/sar_core.toml --only lef,drc,lvs,pex -v`` failed each of
them with lines such as ``nothing fails under the pending row sar_core:drc:cdac: remove the row``. The row ``sar_core:spec:settling`` narrows the locked
``sar_core:spec:settling*``, and ``settling/schematic`` passes, so it has no row. The full run at
commit bfd32f7 ended in SIGNOFF OPEN with every failing item on a pending row and no row without a
failing item. It took 17 minutes on 3 cores, and in a worktree its lock check reads N/A, since ``../shared/lock`` is not
there.

The rows ``sar_core:spec:charge`` and ``sar_core:spec:excursion`` narrow the locked
``sar_core:spec:charge*`` and ``sar_core:spec:excursion*`` in the same way. On the CDAC of commit
3b7d460 the items ``charge/schematic`` and ``excursion/schematic`` failed and had no pending row,
since the repair of the circuit was to make them pass.
``signoff run signoff/sar_core.toml --only spec -j 4 -v`` at commit 88a6d88 took 7 minutes and
printed, among its other lines, the following.

.. code-block:: text

   fail charge: cdac has no layout yet; missed on the schematic [open: the CDAC has no layout yet, so the settling bench runs on the schematic alone, where charge/schematic holds it]
   fail charge/schematic: 55.1442 LSB (at most 0.25) at ff_3v6_m40c; 3 values from 0.48711 to 55.144, 3 outside
   fail excursion: cdac has no layout yet; missed on the schematic [open: the CDAC has no layout yet, so the settling bench runs on the schematic alone, where excursion/schematic holds it]
   fail excursion/schematic: 0.79304 V (at most 0.3) at tt; 3 values from 0.74747 to 0.79304, 3 outside
   SIGNOFF FAIL sar_core (not signed off): 0 passed; failed: spec; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults

The pending rows are read, and only the two items on the schematic failed the run. The CDAC as
built meets both rows on the schematic (Design).

The row ``sar_core:spec:input_kick`` narrows the locked ``sar_core:spec:input_kick*`` in the same way,
and ``input_kick/schematic`` passes. The planted faults ``reversed_delay`` and
``overlapping_handover`` have no pending row, since the sign-off must catch them.
