CDAC
====

The CDAC is the redundant capacitor array of the converter with its bottom-plate switches. ``seacdac
netlist`` renders it from ``templates/cdac.spice.j2`` and the design file, and ``templates/sar_core.spice.j2``
joins it to the comparator as the block ``sar_core``. The tests are in ``tests/test_cdac.py``.


Design
------

The array has one cap_mim_m3_1 instance per unit, of the unit that ``seacdac size`` chose
(2 um by 2 um, 9.24 fF, from the run of ``seacdac size`` at commit a9fbad6 in ``doc/sizing.rst``). The bits take their unit counts from the design file's one table of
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
``vin`` through a transmission gate per bit. The 16r has no input gate and sits at vss.

Each bit has a driver that takes its plate to vrefp or vss from b[i] only while ``sample_d`` is low.
A NAND of b[i] and the complement of ``sample_d`` drives the driver's pfet, and a NOR of b[i] and
``sample_d`` its nfet. On the falling edge of ``sample_d`` each plate therefore goes straight from
``vin`` to its first-trial level, with the 512 already raised by the register (finding 1 of
``doc/design_review.rst``). The terminating unit falls to vss on the same edge. The 16r's driver
has both gates on its NAND, so its plate stays at vss until ``sample_d`` falls and b[5] is high.

Every switch grows with its bit's weight, so that every bottom plate sees the same RC and every
bit settles alike. The smallest bit has the kit's minimum device, 0.42 um by 0.5 um. The sizes live
in the ``[switch]`` table of the design file, which ``src/seacdac/cdac.py`` fills.

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Length
   * - input gate, nfet and pfet, per bit
     - 0.42 um a unit of weight
     - 0.5 um
   * - driver, nfet and pfet, per bit
     - 0.42 um a unit of weight
     - 0.5 um
   * - NAND and NOR devices, per bit
     - 0.42 um for each 8 units, at least 0.42 um
     - 0.5 um
   * - top-plate gate, nfet and pfet
     - 10 um and 20 um, dummies half of that
     - 0.5 um
   * - complement of sample, nfet and pfet
     - 2 um and 4 um
     - 0.5 um
   * - complement of sample_d, nfet and pfet
     - 20 um and 40 um
     - 0.5 um

Every device is an nfet_g5v0d10v5, a pfet_g5v0d10v5 or a cap_mim_m3_1 unit, and every logic level
of ``sample``, ``sample_d`` and ``b[10:0]`` is at vdd. The complements are made inside the cell.

``sar_core`` puts the top plate on the comparator's inn and vcm on its inp, with the pins of the
plan's table.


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
step (seacdac architecture, Comparator), so a plate that still moves then shifts the decision. The
project's row ``settling`` in ``signoff/sar_core.toml`` holds the figure ``settling_error_lsb`` of
``benches/settling.sp`` on the cell ``cdac`` under 0.1 LSB.

Bench
~~~~~

The bench drives ``cdac`` with ideal sources through three conversions of 333 ns cycles. ``vrefp``
equals ``vdd`` and ``vcm`` is ``vdd/2``. Each conversion tracks for 300 ns, ``sample`` falls 5 ns
before ``sample_d``, and the word follows an ideal search of a fixed input. A conversion has 11
switchings, the first trial on the falling edge of ``sample_d`` and one for each later step of the
search.

.. list-table::
   :header-rows: 1

   * - Conversion
     - vin
     - Capacitors kept
     - Large steps it covers
   * - 0
     - 0
     - none
     - the first trial from the bottom of the range, and the 512 falling as the 256 rises
   * - 1
     - vrefp
     - 512, 256, 128, 64, 32, 16 and 16r
     - the first trial from the top of the range
   * - 2
     - 0.3337 vdd
     - 256, 64, 16, 4 and 1
     - the 512 falling as the 256 rises, in a search that keeps and drops capacitors in turn

A switching happens at the middle of the 1 ns edge of ``sample_d`` or of the word. The plan gives
the DAC about 280 ns of each cycle (seacdac architecture, Converter), so the next clock edge comes
280 ns after a switching, and the bench reads the plate 180 ns after it.

The bench runs the three conversions twice, first at the converter's cycle and then with every word
held for 1 us. The final value of a switching is the plate at the end of its 333 ns cycle plus the
change that the long hold adds after the same time. Both parts are differences within one transient.
We do not compare the two transients directly, because the solver loses slightly different charge
from the floating top plate in each, which read as up to 0.02 LSB in our trials at tt. One LSB on
the top plate is 1/1024 of the difference between the first trials at vin = 0 and at vin = vrefp,
so it includes the top plate's parasitic capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settling_error_lsb``
     - the largest distance of the plate from its final value 180 ns after a switching, over all 33
       switchings, in LSB
   * - ``settling_time_ns``
     - the longest time from a switching until the plate stays within 0.1 LSB of its final value
   * - ``hold_drift_lsb``
     - the largest change of the plate from the end of a cycle to the end of the long hold, in LSB
   * - ``top_lsb_mv``
     - one LSB of the input on the top plate

The run's log also gives the error, settling time and drift of each switching.

We run the solver at reltol = 2e-4 with Gear integration. At the default reltol of 1e-3 the solver
alone moved the top plate by about 0.1 LSB after the 512 fell at tt, and the trapezoidal rule
stalled at the first trial of the third conversion at tt. At 1e-4 the transient at ff crawled for
over 10 minutes once the widest switches took their exact width of 215.04 um instead of 215 um,
while 2e-4 gives the same figures within 1e-6 LSB and finishes in about a minute. The transient at the converter's cycle
takes steps of at most 2 ns, with which the bench reads a tail of 20 ns about 2 % low. The
transient with long holds takes steps of at most 10 ns.

Results
~~~~~~~

Each figure comes from ``signoff sim -j 3 signoff/sar_core.toml settling --schematic`` at commit
4c50d8e, on the netlist of ``make netlists``. The three corners ran at once on the shared machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.3 V, 27 C
     - ss, 3.0 V, 125 C
     - ff, 3.6 V, -40 C
   * - Error at the check (LSB)
     - 0.00031
     - 0.0068
     - 0.00032
   * - Margin to 0.1 LSB (LSB)
     - 0.0997
     - 0.0932
     - 0.0997
   * - Slowest settling time (ns)
     - 1.63
     - 2.64
     - 1.05
   * - Margin to 180 ns (ns)
     - 178.4
     - 177.4
     - 179.0
   * - Slowest switching
     - the 512 falling as the 256 rises, conversion 0
     - the 512 falling as the 256 rises, conversion 0
     - the first trial at vin = vrefp
   * - Largest drift over the hold (LSB)
     - 0.00025
     - 0.0055
     - 0.00026
   * - One LSB on the top plate (mV)
     - 3.143
     - 2.875
     - 3.409

The three runs took 66 s of wall time together.

Every switching settles to 0.1 LSB within 3 ns, about 60 times faster than it must, so what the row
reads at the check is the drift of the floating plate. At ss the largest error follows the first
trial at vin = vrefp, where the plate sits near 0 V and rises by 0.0055 LSB over the long hold. We
have not traced the source of that drift. The three runs take about 2 minutes of one core, which is
about a minute of CI on two cores.

Against a hand figure
~~~~~~~~~~~~~~~~~~~~~

``doc/review/settling_rc.py`` takes each bottom-plate driver of the rendered ``cdac`` netlist and
reads its on-resistance at an ngspice operating point, as 10 mV over the drain current with the gate
at the rail. An AC run at 1 MHz gives the unit's capacitance at the same corner. Each bit's time
constant is that resistance times the bit's capacitance. The pfet is the slower switch at every
corner, and since the switches scale with the weight, every bit has nearly the same time constant.
The hand settling time takes the slowest one through the largest step of the top plate, 512 LSB, to
0.1 LSB, which is ln(5120) = 8.5 time constants.

The hand figures come from ``.venv/bin/python doc/review/settling_rc.py --corner CORNER`` at commit
3b3b12a, and the bench's figures from the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit (fF)
     - Slowest switch
     - Time constant (ns)
     - Hand settling (ns)
     - Bench (ns)
     - Bench over hand
   * - tt
     - 9.245
     - pfet of the 2
     - 0.161
     - 1.37
     - 1.63
     - 1.19
   * - ss_3v0_125c
     - 11.24
     - pfet of the 1
     - 0.296
     - 2.53
     - 2.64
     - 1.04
   * - ff_3v6_m40c
     - 7.517
     - pfet of the 4
     - 0.094
     - 0.80
     - 1.05
     - 1.31

The bench settles more slowly than the hand figure, since the hand figure leaves out the delay of
the gate drivers, the start of a large step where the switch is saturated, the switches' junction
capacitance and the other bits' switches in the path of the charge. ``tests/test_review.py`` holds
the bench's time at ss, kept in ``tests/fixtures/settling_schematic.txt``, within a factor of 1.4 of
the hand figure, so a factor of 2 either way fails.

Tests
~~~~~

``tests/test_settling.py`` runs the bench on stand-in CDACs of ideal elements, where each bottom
plate follows its drive through one resistor. With one slow branch among fast ones, the top plate
settles after each switching as one exponential whose size follows from the word sequence, so the
test knows each figure beforehand.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - What the test holds
   * - every branch at 0.05 ns
     - the figures near zero, and one LSB of vdd/1040
   * - the 256 slow enough for 0.095 LSB, and for 0.105 LSB, at the check
     - the figure within 3 % on either side of the limit
   * - the 512 slow, worst at the second switching, and the 1 slow, worst at the last
     - the worst switching found early and late in a conversion
   * - the 256 at 60 ns
     - the tail after the cycle in the figure
   * - no cell, and a cell whose plates ignore vin
     - a failed run

Limits
~~~~~~

The top plate carries no comparator here, so the comparator's input capacitance and kickback are
missing, and the row ``kickback`` covers the latter. ``vrefp`` and ``vcm`` are ideal sources, and a
reference with output impedance would slow the large steps. The schematic has no wiring resistance,
which the extracted CDAC will add. The words follow an ideal search, not the comparator's
decisions. The check at 180 ns assumes that the register switches the word 53 ns after the clock
edge.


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
``sar_core:spec:settling*``, and ``settling/schematic`` passes, so it has no row. The full run ends in
SIGNOFF OPEN with every failing item on a pending row and no row without a failing item. It took
17 minutes on 3 cores, and in a worktree its lock check reads N/A, since ``../shared/lock`` is not
there.
