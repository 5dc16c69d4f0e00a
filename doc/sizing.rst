Sizing
======

``seacdac size`` picks the unit capacitor of the CDAC and the input pair of the comparator from the
fits that ``seacdac match`` writes to ``data/matching.json``, and the widths of the CDAC's
bottom-plate switches from the on-resistance that ``seacdac switch`` writes to ``data/switch.json``.
It carries the weights of ``design/sar10.plan.toml`` over unchanged, sizes the input pair for the
offset target that the plan file carries, and writes ``design/sar10.toml`` for the templates and the
layout. The code is in ``src/seacdac/sizing.py``, ``src/seacdac/switch.py`` and
``src/seacdac/design.py``, and its tests are in ``tests/test_sizing.py``, ``tests/test_switch.py``
and ``tests/test_design.py``.


Design
------

The sizing makes three choices. The unit is the smallest square cap_mim_m3_1 whose mismatch keeps
the planned array free of missing codes and whose kT/C noise stays small against the quantization
noise. The input pair is the polarity with enough tail headroom and the smaller gate area, sized for
its share of the offset budget (Design of the block, Budgets). The CDAC's input gates, up drivers and
down drivers each take a width per unit of weight from their own on-resistance at ss, the drivers
for the settling of the top plate and the input gates for the delay of the sample. Every other
comparator device keeps the size that ``src/seacdac/comparator.py`` gives it, and every other device
of the CDAC the size that ``src/seacdac/cdac.py`` gives it.

The design file's first line names ``seacdac size`` as its generator, and the matching data and the
plan that it sized from. It holds the following tables.

.. list-table::
   :header-rows: 1

   * - Table
     - Key
     - Meaning
   * - ``[design]``
     - name, vdd, ibias_ua
     - design name, nominal supply in V, and bias current in uA
   * - ``[sizing]``
     - pair_avt_mv_um, pair_offset_target_mv, pair_offset_mv
     - pair coefficient of the chosen polarity, the target it was sized for, and the offset it reaches
   * -
     - pair_model, nfet_pair_avt_mv_um, pfet_pair_avt_mv_um
     - the chosen polarity, and the pair coefficients of both
   * -
     - unit_ratio_pct_um, unit_sigma, unit_yield
     - the unit's ratio coefficient, the relative sigma of one chosen unit, and its yield
   * -
     - array_capacitance_pf, ktc_noise_uv, ktc_limit_uv
     - the capacitance on the top plate, its kT/C noise, and the noise limit
   * - ``[unit]``
     - model, w, l, capacitance_ff
     - cap_mim_m3_1, the unit's sides in µm, and its capacitance
   * - ``[switch]``
     - input_unit_w, up_unit_w, down_unit_w
     - the width per unit of weight in µm of each input-gate device, each up driver and each down
       driver
   * -
     - logic_w, logic_units, l, and the other sizes of the CDAC
     - as ``src/seacdac/cdac.py`` gives them
   * - ``[[weight]]``, one per capacitor in search order
     - bit, weight, label
     - as in the plan
   * - ``[device.ROLE]``, one per comparator device
     - model, w, l, nf, matched
     - the device's model and size

``design.check`` refuses a design file without a ``[unit]`` table, with a model other than
cap_mim_m3_1, with a unit that is not square, or with a side under the 2 µm that the kit's generator
draws. It also refuses an input pair in any model but nfet_g5v0d10v5, as the comparator template's
preamplifier is an NMOS pair. In the ``[switch]`` table it refuses a missing or unknown key, a size
that is not a positive number, a length under 0.5 µm, and a width under the kit's 0.42 µm other than
the three widths per unit of weight. Those three may be narrower, since each device is at least
0.42 µm wide.


Unit
----

The matching data gives the sigma of the ratio of two units of W by L as ratio_ac_pct_um / sqrt(W L)
in percent. One unit's relative sigma is that figure over sqrt(2), and the planner draws each
capacitor of n units with n times that variance.

We try square sides from the generator's minimum upwards in steps of 0.5 µm, up to the side of the
largest measured area. Past the measured sizes the fit would be an extrapolation, so we stop there.
The first side that meets both of the following limits is the unit.

The first limit is the yield of full coverage. We run the planner's yield on the plan's steps, with
the draws, seed and input grid of its ``[plan]`` table, and count the draws with no missing code. At
least 99.9 % of the draws must pass, compared in whole counts, so 999 of 1000 draws pass and 998 fail.

The second limit is kT/C noise. The unit's capacitance is area_ff_per_um2 W^2 + perimeter_ff_per_um
4 W + corner_ff, and the top plate holds the plan's units and the terminating unit, 1040 units for
the 10-bit plan. The noise sqrt(kT / C) of that array must stay under a quarter of the quantization
noise LSB / sqrt(12). We judge it at the ss_3v0_125c corner of the specification, where the
temperature is highest and the LSB smallest. At 3.0 V and 10 bits the limit is 211.4 uV. The
capacitance is the fit at tt, which is conservative, as the high capacitance of that corner only
lowers the noise.


Input pair
----------

For each of nfet_g5v0d10v5 and pfet_g5v0d10v5 we size the pair at L = 1 µm for the offset target
pair_offset_target_mv of the plan file's ``[comparator]`` table, with sigma = pair_avt_mv_um /
sqrt(W L). Each side of the
pair is two halves of eight fingers, and a finger's width is rounded up to 0.5 µm, so W moves in
steps of 8 µm.

The target is 1.3 mV. It is the pair's share of a 1.5 mV offset budget, 75 % of the 2.0 mV limit,
with 0.6 mV for the loads and 0.4 mV for the latch. A larger pair would add input capacitance,
kickback and decision time for no figure of the specification. ``make plan`` passes the target to
``seacdac plan --offset-target-mv``, and the Makefile gives these reasons beside it. The plan file
carries it to ``seacdac size``, which records it in the ``[sizing]`` table of the design file.

The tail needs headroom below the pair's sources with the gates at vcm = vdd / 2. At vdd = 3.0 V the
nfet pair leaves vcm - Vgs and the pfet pair vdd - vcm - \|Vgs\|. We take Vgs from the measured point
at the pair's L with the largest W. A polarity qualifies when it leaves at least 0.3 V, which is the
tail's saturation voltage with about 0.1 V of margin, our design choice. The Vgs comes from the
matching bench at tt and 27 C, and its shift at ss and 125 C is not part of the check.

Of the polarities that qualify, we take the one with the smaller gate area W L, and the nfet on a tie.
The comparator template builds only an NMOS pair, so a chosen pfet stops the sizing with an error.


Switches
--------

Every bottom-plate switch of the CDAC scales with its bit's weight, so the design file holds a width
per unit of weight for each kind of switch. The up drivers are pfets to ``vrefp`` and the down
drivers nfets to ground. Each input gate is an nfet and a pfet in parallel, both of its width.

``seacdac switch`` measures the on-resistance on the kit's models in one ngspice run at the slow
corner of the specification, the kit's ss section at 3.0 V and 125 C, with every device at the
switches' L of 0.5 µm. Each switch has its gate at a rail and 10 mV across it. The drivers pull to
their rail, and the input gate is measured at 31 inputs from 0 V to 3.0 V with its drain 10 mV
towards vdd/2. Each switch is drawn 10 µm wide in 2 fingers, as the CDAC template draws it, and again
20 µm wide in 4 fingers. The two must agree within 3 %, which shows that the resistance scales with
the width. The command writes resistance times width in ohm µm to ``data/switch.json``. It stops and
writes nothing when ngspice fails, when the kit's section lacks a device, when a switch passes no
current or passes it the wrong way, and when the two widths disagree.

``seacdac switch`` wrote the following figures to ``data/switch.json`` at commit a9eef2d.

.. list-table::
   :header-rows: 1

   * - Switch
     - 10 µm in 2 fingers (ohm µm)
     - 20 µm in 4 fingers (ohm µm)
   * - nfet driver
     - 3255.4
     - 3254.6
   * - pfet driver
     - 9957.1
     - 9954.2
   * - input gate at its worst input, 1.9 V
     - 19958
     - 19927

The input gate has the nfet driver's resistance at 0 V and the pfet driver's at 3.0 V, and is
weakest at 1.9 V. ``tests/test_switch.py`` sweeps the drain of each driver and the input of the gate
on the kit in a deck of its own. Run with ``pytest -s`` at commit bd931eb, the sweep gave
3270.2 ohm µm for the nfet, 9987.0 ohm µm for the pfet and 19958.3 ohm µm for the gate at 1.9 V,
within 0.5 % of the command, where the test allows 5 %. On level-1 stand-in devices the test holds
the command to the textbook triode current within 0.1 %.

The top plate floats while the switches act. A bit's own switch, in series with all the others in
parallel, then drives its capacitor in series with the rest of the array. With r the resistance times
width, w the width per unit of weight and C_unit the unit's 9.244 fF, every bit therefore has the
same time constant r C_unit / w. We aim each kind of switch at a third of its budget and round w up
to 0.005 µm. A device that comes out narrower than the kit's 0.42 µm keeps that minimum, which only
shortens its bit's time constant.

The drivers must settle the top plate within 0.1 LSB 180 ns after a switching, since the clock comes
280 ns after the switching and the comparator needs the last 100 ns (CDAC, Settling). The rising
bit's delay and the logic take 20 ns of that. The largest step is 512 LSB, so the budget is
160 ns / ln(5120) = 18.733 ns, and the aim 6.244 ns.

The input gate's resistance changes several-fold with ``vin``, so its time constant is a delay that
depends on the signal. At a sample rate fs, a full-scale sine of amplitude A at the Nyquist
frequency moves at most pi fs A. One LSB is 2 A / 2^10, so a delay tau moves the sample by
tau pi fs 2^10 / 2 LSB. At 200 kS/s, half an LSB allows 1.554 ns at the worst input, and the aim is
0.518 ns.

.. list-table::
   :header-rows: 1

   * - Switch
     - Resistance (ohm µm)
     - Budget (ns)
     - Aim (ns)
     - Width per unit (µm)
     - Time constant (ns)
   * - up driver, pfet
     - 9957.1
     - 18.733
     - 6.244
     - 0.015
     - 6.136
   * - down driver, nfet
     - 3255.4
     - 18.733
     - 6.244
     - 0.005
     - 6.019
   * - input gate, each device
     - 19958
     - 1.554
     - 0.518
     - 0.36
     - 0.512

The table below gives the thick-oxide width of the bank's input gates and drivers, of both
polarities on every capacitor and the terminating unit, each device at least 0.42 µm wide. The 16r
has no input gate, and the terminating unit has no up driver. Before this sizing every switch was
0.42 µm a unit of weight, the kit's minimum device scaled up (Design review, finding 19).

.. list-table::
   :header-rows: 1

   * - Devices
     - At 0.42 µm a unit (µm)
     - As sized (µm)
   * - input gates
     - 860.16
     - 737.52
   * - drivers
     - 873.18
     - 25.66
   * - total
     - 1733.34
     - 763.18

The widths, the time constants and the bank's width come from the report of ``make size`` at commit
b0702f2, on the resistances above.

We size each driver from its own resistance, so that a bit's up and down drivers are equally strong.
The hand-over breaks before it makes (CDAC, Hand-over). Every input gate opens first, so every
bottom plate and the top plate float for about a nanosecond, and then all the drivers engage
together. The ratio of up to down strength then sets how far the whole floating array jumps towards
a rail. In trials at tt on a scratch netlist, which we did not commit, drivers of equal width, where
the pfet is three times weaker, took the top plate to -0.79 V at an input near ``vrefp`` and lost
18 LSB of charge. With the pfets about 3.5 times wider than the nfets the top plate stayed at
-0.07 V.

We size the input gates for the delay at the Nyquist frequency rather than for a static criterion.
Tracking a full-scale step within 0.1 LSB in 1 µs gave 0.01 µm a unit and a time constant near
18 ns, and a delay of tens of nanoseconds that depends on the signal would distort an input at the
Nyquist frequency by several LSB. The specification has no dynamic row yet, since the ENOB stretch
row is pending, so this budget is our reading of what the sampling switch needs.

Each bit's NAND and NOR, which drive its drivers, grow by one 0.42 µm device for each 64 units of
weight, where they grew for each 8 units when the drivers were 0.42 µm a unit. That ratio is set in
``src/seacdac/cdac.py`` and not by the sizing.


Failures
--------

The sizing stops with an error and writes nothing in the following cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Error names
   * - the plan's offset target missing or not a positive number
     - the plan file and the key
   * - ``data/matching.json`` missing, not JSON, or not written by ``seacdac match``
     - the file and the fault
   * - a coefficient, Vgs or measured point missing or not a positive number
     - the device and the field
   * - no measured pair point at L = 1 µm
     - the device
   * - the largest measured unit under the generator's minimum
     - both sides
   * - no side meets both limits
     - the best yield and the least noise found, with their sides
   * - neither polarity has the headroom
     - the headroom of both
   * - the pfet qualifies with the smaller area
     - the template's NMOS preamplifier
   * - the plan missing or garbled
     - the plan file and the fault
   * - ``data/switch.json`` missing, not JSON, or not written by ``seacdac switch``
     - the file and the fault
   * - a resistance, the worst input, the section, temperature, supply or length missing or not a
       number, or a resistance or the supply not positive
     - the file and the field
   * - the input gate's worst input outside 0 V to vdd
     - the input and vdd
   * - the switches measured at another L than the template's 0.5 µm
     - both lengths


Results
-------

``seacdac size`` at commit a9fbad6, on the ``data/matching.json`` of Matching, Results::

   cap_mim_m3_1 unit, 1040 of them on the top plate, needing 99.9 % of 1000 draws (seed 1) free of missing codes, and kT/C noise at 125 C under 0.25 of the quantization noise at vdd 3 V
    size um   sigma %        yield   kT/C uV  limit uV
          2    0.2278   1000/1000       23.9     211.4

   input pair at L = 1 um for 1.3 mV, needing 0.3 V of tail headroom at vdd 3 V and vcm 1.5 V
   model            Avt mV um    W um  area um2  headroom V  verdict
   nfet_g5v0d10v5       11.48      80        80       0.755  qualifies
   pfet_g5v0d10v5       17.14     176       176       0.484  qualifies

   unit: 2 um x 2 um, 9.244 fF, the smallest size that meets both limits
   input pair: nfet_g5v0d10v5 W = 80 um, L = 1 um, offset 1.284 mV, the smaller gate area of the pairs that qualify
   design written to design/sar10.toml

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Unit
     - 2 µm x 2 µm, 9.244 fF
   * - Relative sigma of one unit
     - 0.228 %
   * - Yield over 1000 draws
     - 1000 draws with no missing code
   * - Capacitance on the top plate
     - 9.614 pF
   * - kT/C noise at 125 C
     - 23.9 uV, against a limit of 211.4 uV
   * - nfet pair at L = 1 µm
     - W = 80 µm, 80 µm², 0.755 V of headroom
   * - pfet pair at L = 1 µm
     - W = 176 µm, 176 µm², 0.484 V of headroom
   * - Input pair
     - nfet_g5v0d10v5, W = 80 µm, L = 1 µm, 1.284 mV

The smallest unit that the kit's generator draws already meets both limits, so the walk tries no
other side. The yield limit is far from binding. The plan yields 100.0 % at a unit sigma of 0.5 %
and 98.8 % at 1 % (Planner, Yield), so the limit falls between about two and four times the unit's
sigma. The pfet also has headroom at tt, and the nfet wins on its smaller gate area, as Design
review, Findings outside the design review records.

``make size`` at commit b0702f2 wrote the same unit and input pair into ``design/sar10.toml``, and
its report goes on with the switch widths and the bank's width of Switches.

The yield limit counts draws, so 999 of 1000 passing shows the limit met on those draws and not a
yield of 99.9 % with confidence. The kT/C figure covers the array alone, and the switches and the
comparator's input add capacitance, which only lowers the noise.
