Matching
========

``seacdac match`` measures the mismatch of the devices that set the converter's accuracy, on the
kit's own models, and writes the Pelgrom fits to ``data/matching.json``. ``seacdac size`` picks the
MIM unit and the comparator's input pair from that file (see ``doc/sizing.rst``). The code is in
``src/seacdac/matching.py``, the benches in ``templates/match_pair.spice.j2`` and
``templates/match_capacitor.spice.j2``, and the tests in ``tests/test_matching.py`` and
``tests/test_matching_kit.py``. Every figure below comes from ``seacdac match --jobs 8`` at commit
dd0ecd1.


Benches
-------

The kit draws a mismatch for every instance of a device in its ``tt_mm`` section. One ngspice run
per size therefore holds 500 independent pairs, and the spread of the pair differences in that one
run gives sigma at that size. Each run has its own fixed seed, runs at 27 °C, and uses one thread.
Runs share the cores, one run to a job.

.. list-table::
   :header-rows: 1

   * - Device
     - Sizes (W / L in µm)
     - Figure of a pair
     - Seeds
   * - nfet_g5v0d10v5
     - 1 / 0.5, 2 / 1, 8 / 1, 16 / 2, 80 / 1
     - difference of Vgs and of Vth
     - 1001 to 1005
   * - pfet_g5v0d10v5
     - the same
     - the same
     - 1101 to 1105
   * - cap_mim_m3_1
     - 2, 3, 4, 5, 7 and 10 square
     - ratio of the two capacitances, less 1
     - 1201 to 1206

Each transistor carries the preamplifier's current per square, 62.5 nA (5 µA in 80 µm / 1 µm),
with its source and bulk at ground. An amplifier with a gain of 100 drives the gate so that the
drain sits at 1 V, as the cascode holds it in the preamplifier. A diode connection would let DIBL
read the gate difference up to 5 % low at L = 0.5 µm. The pfet runs with its drain at −1 V and its
gate below ground. The bench also saves each device's threshold as the model computes it, so the
file holds both the gate-voltage difference, which is what the comparator sees, and the threshold
difference.

Each MIM unit has 1 V of AC at 1 MHz on one plate and a zero-volt source from the other plate to
ground. Its capacitance is the imaginary part of that source's current over 2πf. The smallest size
is read from the defaults of the kit's Magic generator for ``sky130_fd_pr__cap_mim_m3_1`` (2 µm),
so a unit is never measured that the layout cannot draw.

The fit is sigma = A / sqrt(W L) over the drawn sizes, weighted by the count of each point. The
count error of A is what 500 pairs a point allow, and the fit error follows the scatter of the
points about the line. A residual is the point's sigma over the fit, less 1.


Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Fit
     - Count error
     - Residual rms
     - Hand figure from the card
   * - nfet pair, Vgs
     - 11.48 mV·µm
     - 0.16
     - 1.9 %
     - 11.60 mV·µm
   * - nfet pair, Vth
     - 11.44 mV·µm
     - 0.16
     - 1.8 %
     - 11.60 mV·µm
   * - pfet pair, Vgs
     - 17.14 mV·µm
     - 0.24
     - 3.3 %
     - 16.97 mV·µm
   * - pfet pair, Vth
     - 16.89 mV·µm
     - 0.24
     - 3.4 %
     - 16.97 mV·µm
   * - MIM ratio of two units
     - 0.6444 %·µm
     - 0.0083
     - 3.8 %
     - 0.6405 %·µm

At the preamplifier's current density the nfet needs \|Vgs\| = 0.745 V and the pfet 1.016 V at
80 µm / 1 µm. The mean MIM capacitance follows C = 2.000 fF/µm² · W L + 0.1504 fF/µm · 2 (W + L) +
0.041 fF, which is 9.245 fF for the 2 µm unit.

.. list-table::
   :header-rows: 1

   * - MIM unit (µm)
     - C (fF)
     - σ of the ratio (%)
     - Count error (%)
     - Hand figure (%)
   * - 2
     - 9.245
     - 0.3101
     - 0.0098
     - 0.3092
   * - 3
     - 19.84
     - 0.2108
     - 0.0067
     - 0.2110
   * - 4
     - 34.45
     - 0.1615
     - 0.0051
     - 0.1602
   * - 5
     - 53.05
     - 0.1249
     - 0.0040
     - 0.1291
   * - 7
     - 102.2
     - 0.0929
     - 0.0029
     - 0.0930
   * - 10
     - 206.0
     - 0.0693
     - 0.0022
     - 0.0655

The fit of the MIM ratio on drawn area reads 0.322 % at 2 µm, 4 % above the measured point, since
the card grows each edge by 0.15 µm and the fit does not. We keep the drawn area, which is what
the layout controls, and accept the small pessimism at the smallest unit.


Hand figures
------------

The tests compare each fit with the mismatch terms of the kit's model cards, read from the kit at
test time.

- Both transistors have one per-instance term, on ``delvto``:
  ``sw_mm_vth0 · mismatch_factor · MC_MM_SWITCH · AGAUSS(0,1,1) / sqrt(l w mult)``, with
  sw_mm_vth0 = 8.2 mV·µm for the nfet and 12.0 mV·µm for the pfet. The global part of ``delvto``
  is common to both devices of a pair and cancels. The oxide and mobility mismatch lines of the card
  are commented out. The pair coefficient is therefore sqrt(2) · sw_mm_vth0, and the test holds both
  fits of each model to it within four count errors.
- The MIM card has one term, on the capacitance per area:
  ``sw_mm_cmim / sqrt(wc lc mult)`` with sw_mm_cmim = 0.47 %·µm, where wc and lc are the drawn sides
  grown by sw_cap_mim_dw = 0.15 µm. The hand figure of each point is sqrt(2) · 0.47 %·µm /
  sqrt(wc lc), and the test holds each point and the fitted coefficient to it within four count
  errors. The same card gives the capacitance law, ca · wc · lc with ca = 2 fF/µm², which the test
  holds to the fitted area, perimeter and corner terms.

Four count errors are under a tenth of each hand figure, so a factor of 2, or of sqrt(2) from
confusing one device with a pair, fails the test. A second check runs the nfet at 8 µm / 1 µm once
with 300 pairs and then three times with 100 pairs on other seeds, and the two sigmas agree within
three standard errors of their difference.


Run time
--------

The 16 runs took 52 s on 8 cores with 298 s of user time. Each run spends about 10 s reading the
kit's model library, so on 2 cores we expect about 2.5 minutes.
