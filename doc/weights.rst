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
word, and then switches to a second word. The top-plate level of each word is its mean over the end
of its hold, which lasts 60 ns. The bench drives ``vin`` and ``vrefp`` through 50 Ω each, as from an
input driver and a reference buffer, as the settling bench does. On ``sar_core`` the comparator takes
2.5 uA on ``ibias`` with ``clk`` low, so its input pair loads the top plate as in a conversion.

A weight of 32 and above is raised while smaller capacitors fall, and its words are held for 100 ns.
The CDAC lowers the falling capacitors first and raises the weight only after its rise delay
(CDAC, Design). For that delay the top plate lies about the weight below vcm, for the 512 near
ground, and on ``sar_core`` the comparator's preamplifier must come back from there before the level
is read (Design of the block, Comparator). A capacitor raised alone is held for 200 ns, since the 512
then takes the top plate near vdd.

The holds were 20 ns and 60 ns until commit b0702f2. They grew because the drivers that ``seacdac
size`` now picks settle with a time constant of about 6 ns at ss (Sizing, Switches). In a trial on
the ``cdac`` schematic at tt, a scratch run that we did not commit, holds of 20 ns and 60 ns read the
512 at 513.14 LSB, 1.1 LSB high, and holds of 40 ns and 80 ns at 512.017 LSB. Holds of 60 ns and
100 ns read every weight within 0.0002 LSB of holds of 300 ns, 400 ns and 600 ns. The capacitor
raised alone kept its 200 ns throughout.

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
takes some 50 ns to follow (Design review, finding 11). The 32 is measured against the 16 and
the 16r, and each larger weight against the next smaller ones down to the 16r, so the residual step
is near zero. An error in a small weight therefore grows into the large ones, which is why the
scale and the small steps must be read to a fraction of a microvolt.

The deck integrates with Gear's method. The trapezoidal rule rings on the floating top plate by
about 8 uV from one time point to the next, which is 0.003 LSB, and an error in the 16 and the 16r
reaches the 512 sixteen times over.

The deck steps at most 2 ns, reads each level as the mean over the last 2 ns of its word, and
saves the top plate alone. Until commit ddbe1f4 it stepped at most 0.5 ns over a 1 ns window.
``.venv/bin/python doc/review/weights_step.py build/netlists/sar_core.spice`` runs the bench three
ways at each corner and at four mismatch draws at tt, as it is, with the finer step and window, and
with holds of 300 ns, 400 ns and 600 ns. At commit ddbe1f4, with ideal sources and the earlier holds,
the largest difference from the finer step was 0.00093 LSB, on the 512 at ff. The table gives the
run at commit 6c2113f, with 50 Ω sources and the holds of 60 ns and 100 ns. Each largest difference
falls on the 512.

.. list-table::
   :header-rows: 1

   * - Case
     - From the finer step (LSB)
     - From the longer holds (LSB)
     - Bench (s)
   * - tt
     - +0.00047
     - +0.00155
     - 9.0
   * - ss, 3.0 V, 125 C
     - -0.01797
     - +0.04678
     - 6.1
   * - ff, 3.6 V, -40 C
     - -0.00105
     - -0.00051
     - 8.0
   * - tt, draws 1 to 4
     - -0.00058, -0.00560, -0.00394, -0.00246
     - +0.00008, -0.00017, +0.00057, +0.00065
     - 10.8 to 14.4

At tt, where the codes bench runs, every weight lies within 0.006 LSB of both. At ss the holds read
the 512 0.047 LSB off the longer ones. The comparator's preamplifier follows the top plate slowly
there, and the narrower drivers settle more slowly too. That error enters the charge figure of the
settling bench at ss, which reads 0.025 LSB against a limit of 0.25 LSB, and we have kept the
shorter holds for the time that they save.

The kit's models come from the tt section of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
at 27 C and 3.3 V, or from a header that ``--header`` names, such as ``$SIGNOFF_HEADER``. The header
must set ``.param vdd``. The source behind ``vrefp`` is at vdd, and ``vcm`` is at vdd/2. The deck
includes the files of the tt section one by one instead of naming the section with ``.lib``, because
ngspice then reads every section of the library, which takes about 6 s. The weights come out the same to the
last digit.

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
and walks the search with the planner, which is the one definition of a missing code (Design review, finding 12).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``nmc``
     - 1 when every code from 0 to 1023 appears after rounding, else 0
   * - ``missing_codes``
     - the count of codes that do not appear, which no row judges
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

The bench decides and credits with the same measured weights, so it cannot see a calibration
error. Its walk searches each input with the measured weights, so a weight measured wrong moves the
decisions and the credit alike, and the codes come out as if the measurement were right. The bench
therefore shows whether the weights leave room for every code, not whether they were measured
right. A calibration error shows only where the circuit itself decides and the mapping credits the
measured weights. That is the conversion bench, under the rows carry_codes and range_codes, which is
not built yet.


Results
-------

The cells have no layout yet, so no extracted netlist has been measured, and every figure below
comes from the schematic netlists of ``make netlists``.

The schematic weights at tt without mismatch come from ``seacdac weights build/netlists/cdac.spice``
and ``seacdac weights build/netlists/sar_core.spice --alone 512`` at commit 58a4b37. That commit's
CDAC had switches of 0.42 µm a unit of weight, and its bench drove ``vin`` and ``vrefp`` from ideal
sources with the earlier holds.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - cdac, LSB
     - sar_core, LSB
   * - 1
     - 1
     - 1.00002
     - 1.00000
   * - 2
     - 2
     - 2.00004
     - 1.99999
   * - 4
     - 4
     - 4.00007
     - 3.99999
   * - 8
     - 8
     - 8.00015
     - 8.00000
   * - 16
     - 16
     - 16.00030
     - 16.00025
   * - 16r
     - 16
     - 16.00030
     - 16.00025
   * - 32
     - 32
     - 32.00060
     - 32.00051
   * - 64
     - 64
     - 64.00120
     - 64.00103
   * - 128
     - 128
     - 128.00239
     - 128.00210
   * - 256
     - 256
     - 256.00482
     - 256.00439
   * - 512
     - 512
     - 512.00963
     - 512.00873
   * - 512 raised alone from vcm
     - 512
     -
     - 509.12056
   * - top plate for each LSB of input
     -
     - 3.15831 mV
     - 3.10724 mV

Every weight lies within 0.01 LSB of its drawn units, which is the second calculation that the
tests hold to 0.02 LSB. Raised alone, the 512 of ``sar_core`` reads 2.89 LSB low, as finding 11
says.

Forty mismatch samples at tt come from ``signoff sim -j 4 signoff/sar_core.toml codes --schematic``
at commit 726e810, with the switches of ``seacdac size``, the 50 Ω sources and the holds above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - ``nmc``
     - 1
     - 1
   * - ``least_rk_lsb``
     - -0.038
     - -0.0018
   * - ``dnl_max_lsb``
     - 0.020
     - 0.206
   * - ``weight_512_lsb``
     - 511.93
     - 512.10
   * - ``weight_1_lsb``
     - 0.995
     - 1.003

The item no_missing_codes/schematic is met, with no missing code in any of the 40 samples, while the
row itself stays open until ``sar_core`` has a layout. The 512 spreads with a sigma of 0.036 LSB.
Each sample took 9.3 s to 15 s.
