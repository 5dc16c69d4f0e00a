Capacitor weights and the codes bench
=====================================

``seacdac weights`` measures the weight of each capacitor of a CDAC netlist in ngspice and writes
``build/weights.json``, which ``seacdac map`` and ``seacdac model`` read. ``seacdac codes`` measures
the weights in the same way and prints the figures of the codes bench, which signoff judges in the
row no_missing_codes. The code is in ``src/seacdac/weights.py`` with the deck template
``templates/weights.spice.j2``, and the tests are in ``tests/test_weights.py``.


Design
------

A weight is a capacitor's step on the top plate in LSB of the input. One LSB of input is the
top-plate step that 1/1024 of the sampled full scale gives, so a weight counts the capacitor against
the 1024 units that sample the input, with the parasitics of the netlist in both.

The bench takes a netlist of ``sar_core`` or ``cdac``. It reads the capacitors with the planner's
netlist reader, arranges them in search order, and runs one ngspice run with a short transient for
each measurement. Between transients it changes the input and the bit lines with ``alter``. Each
transient samples the input with ``sample`` and ``sample_d`` high, lets ``sample_d`` fall onto a first
word, and then switches to a second word. The top-plate level of each word is its mean over the last
nanosecond of a 20 ns hold. On ``sar_core`` the comparator takes 2.5 uA on ``ibias`` with ``clk`` low,
so its input pair loads the top plate as in a conversion.

.. list-table::
   :header-rows: 1

   * - Measurement
     - Input sampled
     - First word
     - Second word
     - Gives
   * - scale
     - 512 + 8 LSB, then 512 - 8 LSB
     - the 512
     -
     - the top plate's volts for each LSB of input, from the two levels
   * - weight below 32
     - half the weight
     - none up
     - the capacitor
     - the step from half the weight below vcm to half above
   * - weight of 32 and above
     - the weight
     - measured smaller capacitors of the same nominal total
     - the capacitor
     - the sum of those weights plus the small residual step at vcm
   * - ``--alone LABEL``
     - 0
     - none up
     - the capacitor
     - the step from vcm, for comparison only

We measure every step near vcm because that is where the decisions of a conversion balance. Far
from vcm the comparator's input charge changes the top plate's capacitance, and the preamplifier
takes some 50 ns to follow (finding 11 of the design review). The 32 is measured against the 16 and
the 16r, and each larger weight against the next smaller ones down to the 16r, so the residual step
is near zero. An error in a small weight therefore grows into the large ones, which is why the
scale and the small steps must be read to a fraction of a microvolt.

The deck integrates with Gear's method. The trapezoidal rule rings on the floating top plate by
about 8 uV from one time point to the next, which is 0.003 LSB, and an error in the 16 and the 16r
reaches the 512 sixteen times over.

The kit's models come from the tt section of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
at 27 C and 3.3 V, or from a header that ``--header`` names, such as ``$SIGNOFF_HEADER``. The header
must set ``.param vdd``, and ``vrefp`` is tied to vdd and ``vcm`` to vdd/2.

A netlist that uses a cell without defining it takes that cell from a file of its name beside it,
as ``seacdac netlist`` writes them. ``build/netlists/sar_core.spice`` thus brings in ``cdac.spice``
and ``comparator.spice``.


Checks
------

The bench refuses to write a weights file when a result cannot be trusted. It stops on a netlist
that defines neither cell, a cell it cannot find, a port it does not drive, bit ports that differ
from the capacitors, or a netlist without MIM units. After the run it stops when ngspice logs an
error, when the raw file is garbled or holds another count of levels, when the top plate moves by
less than half or more than all of the input's step, and when a level sits more than 16 LSB beyond
its nominal place. Any of these exits with status 2 and leaves the weights file as it was.


The codes bench
---------------

The bench ``codes`` of ``signoff/sar_core.toml`` runs ``seacdac codes`` on ``sar_core`` once for each
corner and mismatch sample that signoff asks for. It credits each capacitor with its measured weight
and walks the search with the planner, which is the one definition of a missing code (finding 12).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``nmc``
     - 1 when every code from 0 to 1023 appears after rounding, else 0
   * - ``least_rk_lsb``
     - the least redundancy r_k of the search's steps
   * - ``dnl_max_lsb``
     - the largest magnitude of the DNL of codes 1 to 1022, each code's width over the mean width
       less one, taken from the transfer of the credited sums
   * - ``weight_LABEL_lsb``
     - each capacitor's measured weight
   * - ``simulation_s``
     - the seconds of the ngspice run

The row no_missing_codes takes the mean of ``nmc`` over 40 samples and needs 0.95. The analog
figures differ from sample to sample, so that a bench which printed the same value every time would
show.


Results
-------

All figures below come from commit ee5cfd7 on the schematic netlists of ``make netlists``. The
cells have no layout yet, so no extracted netlist has been measured.

Schematic weights at tt without mismatch, from
``seacdac weights build/netlists/cdac.spice`` and
``seacdac weights build/netlists/sar_core.spice --alone 512``:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - cdac, LSB
     - sar_core, LSB
   * - 1
     - 1
     - 1.00002
     - 0.99999
   * - 2
     - 2
     - 2.00004
     - 1.99997
   * - 4
     - 4
     - 4.00007
     - 3.99995
   * - 8
     - 8
     - 8.00015
     - 7.99994
   * - 16
     - 16
     - 16.00030
     - 16.00013
   * - 16r
     - 16
     - 16.00030
     - 16.00013
   * - 32
     - 32
     - 32.00060
     - 32.00025
   * - 64
     - 64
     - 64.00120
     - 64.00049
   * - 128
     - 128
     - 128.00241
     - 128.00092
   * - 256
     - 256
     - 256.00481
     - 256.00158
   * - 512
     - 512
     - 512.00963
     - 512.00312
   * - 512 raised alone from vcm
     - 512
     -
     - 509.13875
   * - top plate for each LSB of input
     -
     - 3.16093 mV
     - 3.10980 mV

Every weight lies within 0.01 LSB of its drawn units, which is the second calculation that the
tests hold to 0.02 LSB. Raised alone, the 512 of ``sar_core`` reads 2.86 LSB low, as finding 11
says.

Forty mismatch samples at tt, from
``signoff sim signoff/sar_core.toml codes --schematic --samples 40 --corner tt -j 3``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Greatest
   * - ``nmc``
     - 1
     - 1
     - 1
   * - ``least_rk_lsb``
     - -0.0246
     - -0.0071
     - -0.0018
   * - ``dnl_max_lsb``
     - 0.019
     - 0.061
     - 0.144
   * - ``weight_512_lsb``
     - 511.93
     - 512.01
     - 512.07

The mean of ``nmc`` is 1, so the row is met on the schematic. The 512 spreads with a sigma of
0.035 LSB. ``signoff run signoff/sar_core.toml --only spec`` runs the same 40 samples and reports the
item no_missing_codes/schematic as passed, while the row itself stays open until ``sar_core`` has a
layout.

One run on ``sar_core`` takes 20 s to 36 s of one core on this machine, as the host's load varies,
and loading the kit's models takes 7.5 s to 12 s of that. The 40 samples above used 13.5 minutes
of CPU time in all, which is about 7 minutes on two cores of this machine.
