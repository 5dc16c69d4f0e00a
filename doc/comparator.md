# Comparator

## Design

The comparator is a cascoded preamplifier in front of a StrongARM latch, with an SR latch of two NAND gates that holds the decision for the register. The NMOS input pair draws a 10 uA tail mirrored from `ibias`. An NMOS cascode on each input drain takes its gate `vcasc` from a wide PMOS diode fed by a 2.5 uA sink, so `vcasc` sits about one PMOS threshold below `vdd`. Diode-connected PMOS loads set a gain of 5.4 to 6.4. With the bias branch the preamplifier draws 15 uA.

A long NMOS on each input drain sinks a bleed current of half of `ibias`. When the top plate sits near a rail, one input device cuts off. Without the bleed its cascode and diode load would carry no current, and the load's drain would float up by more than a volt and take over 100 ns to come back. With the bleed both stay on, so the preamplifier output moves a few hundred millivolts and returns within the time the cycle leaves it. The bleed adds 2.5 uA, and its current mismatch adds under 0.15 mV of offset.

The sizes and the reason for each are in `src/seacdac/comparator.py`, and `seacdac size` writes them with the input pair into `design/sar10.toml`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.3 V supply and ground |
| inp, inn | input | compared inputs at about vdd/2; the CDAC top plate goes on `inn` |
| ibias | input | 2.5 uA into the pin |
| clk | input | high to decide, low to precharge the latch |
| outp, outn | output | outp high when inp is above inn, held while clk is low |

Each NAND gate has the latch output on the NMOS next to `vss` and the cross-coupled output on the NMOS next to its own output. In the other order the NMOS that a latch node drives has its channel formed or not depending on the held state, and the latch takes the previous decision as hysteresis. For the mismatch draw of seed 1 at tt the offset bench measures over 0.5 mV of hysteresis in the other order and under 0.1 mV in this one (`tests/test_comparator.py`). Over the 40 samples below its magnitude stays under 0.03 mV.

## Results on the schematic

The decision bench gives these figures, from `signoff sim signoff/sar_core.toml decision --schematic --corner CORNER` at commit 01b7309. Later commits leave the netlist and this bench unchanged.

| Corner | Decision at 1 mV (ns) | Kickback (mV) | Kickback (LSB of 3.22 mV) | Gain | Pair vds (mV) | Cascode vds (mV) |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 1.32 | 0.018 | 0.006 | 6.00 | 382 | 674 |
| ss, 3.0 V, 125 C | 2.23 | 0.038 | 0.012 | 5.45 | 322 | 488 |
| ff, 3.6 V, -40 C | 0.86 | 0.025 | 0.008 | 6.42 | 473 | 824 |

The model's vdsat is 42 mV to 71 mV for the input pair and 98 mV to 168 mV for the cascodes over the three corners, and `tests/test_comparator.py` holds each vds at least 100 mV above it.

Over 40 mismatch samples at tt, `signoff sim -j 6 signoff/sar_core.toml offset --schematic --corner tt --samples 40` at commit 19136de gives an offset sigma of 1.26 mV with a mean of 0.05 mV, against a limit of 2.0 mV.

## Offset against a hand estimate

The pair coefficients of the model card are 11.6 mV um for the nfet and 17.0 mV um for the pfet (8.2 and 12 mV um for one device). Loads and latch input refer to the input through the gain of 6.0 at tt.

| Share | Area of one side (um2) | Sigma at the input (mV) |
|---|---|---|
| Input pair | 80 | 1.30 |
| Loads | 100 | 0.28 |
| Latch input pair | 30 | 0.35 |
| Together | | 1.37 |

The 40-sample sigma is 0.92 of the estimate, within the 11 % standard error of a 40-sample sigma. The estimate leaves out the latch's cross-coupled pairs. `tests/test_offset.py` repeats this comparison from the committed samples and fails outside a factor of 1.4.

## Layout

`seacdac layout` draws the comparator with the kit's device generators as a mirror image about its vertical centre line, in nets as well as in shapes. Each matched pair is ABBA in its own p-tap ring, with a tap band between the two inner halves, so that every half has a tap on one side and a half of the other device on the other. The bias, tail, cascode sink and latch tail devices are drawn as two halves in parallel, one on each side, and LVS merges each pair of halves into the netlist's one device.

Both outer halves of an ABBA row are on the p side, so a stub that runs beside them couples to the p side only. The router therefore keeps stubs from outside a pair's ring off the columns beside the pair's stubs, and `vcasc`, which comes down from the diode, has its track above the latch instead of beside the pairs' rings. A flip of the SR latch kicks the preamplifier outputs through the wiring, so the router leaves three free columns between the stubs of `pre_p` or `pre_n` and those of `outp` or `outn`.

`seacdac symmetry NETLIST` compares, for each differential pair and every other net, the coupling of the p side with the mirrored coupling of the n side in an extracted netlist, and passes when they agree within 0.5 fF or 10 %. We use it while drawing, and it does not gate CI. On the extracted comparator (`signoff extract signoff/sar_core.toml comparator`, then `seacdac symmetry build/extracted/comparator.spice`) the worst of its 98 comparisons is `pre_p` to `latch_xn` against `pre_n` to `latch_xp`, which differ by 0.30 fF.

## Results after extraction

These figures come from the sign-off run inside `.ci/run` at commit 19136de, on the comparator that Magic extracted with its wiring capacitance.

| Figure | tt, 3.3 V, 27 C | ss, 3.0 V, 125 C | ff, 3.6 V, -40 C | Limit |
|---|---|---|---|---|
| Decision at 1 mV (ns) | 3.01 | 5.22 | 1.94 | 20 |
| Kickback on 9.9 pF (mV) | 0.158 | 0.129 | 0.192 | |
| Gain | 6.19 | 5.67 | 6.52 | |

| Figure | Value |
|---|---|
| Offset sigma, 40 samples at tt | 1.70 mV (limit 2.0 mV) |
| Mean offset, 40 samples at tt | +0.13 mV |
| Largest hysteresis of a sample | 0.024 mV |
| Offset sigma with the planted small_input_pair fault | 2.32 mV |
| Area | 49.63 um x 64.65 um = 3,247 um2 |
| Wiring capacitance | 531 fF |

The 40 samples of the extracted netlist are other draws than the schematic's, because the extracted netlist holds the devices in another order. Over 100 samples (`signoff sim -j 7 signoff/sar_core.toml offset --corner tt --samples 100`, at the same commit) the sigma is 1.50 mV, so the 40-sample figure lies high within its standard error of about 11 %. Without mismatch the extracted comparator has an offset of 0.146 mV and a hysteresis of 0.012 mV (`--samples 0`), where the schematic has 0 mV and -0.012 mV.

The largest kickback, 0.192 mV at ff, is 0.060 LSB of 3.22 mV. That is over the plan's budget of 0.05 LSB and well under the limit of 0.25 LSB for the whole block. The area is 247 um2 over the plan's budget of 3,000 um2 for the comparator, which the block's limit of 50,000 um2 absorbs.

## Benches

`benches/offset.sp` finds the trip point by bisection over ±25 mV to 0.025 mV, once after each held state of the SR latch, and prints their mean as `vos_mv` and half their difference as `hysteresis_mv`. At the start of each step two bench sources pull `outp` and `outn` to the chosen state for 0.5 ns, and the clock rises 60 ns later. Each step alters the input sources and reruns a 71 ns transient without `reset`, so a run keeps one mismatch draw. With `searches` set to 2 the run repeats the whole search. For seed 1 both searches give the same offset, and seed 2 gives another (`tests/test_benches.py`). A run stops with an error when the offset lies outside the range or an output does not settle.

`benches/decision.sp` drives two comparators from one clock that stays high 20 ns and low 300 ns. The first sees ideal inputs at -1 mV, +1 mV and -1 mV, and `tdec_ns` is the longest time from a clock edge to the later of the two outputs crossing vdd/2. The second compares vcm plus twice that overdrive with a 9.9 pF capacitor at vcm, and `kick_mv` is the largest excursion of the capacitor after any of the four measured clock edges. A decision that comes after the clock has fallen, or a crossing that is not found, stops the run. The bench also prints the gain and both drain-source voltages at the operating point.

`benches/recovery.sp` holds `inn` at 0.05 V or at vdd - 0.05 V from the operating point on, clocks one decision during that excursion, and steps `inn` in 1 ns to vcm plus a residual. A bisection over ±200 mV to 0.025 mV finds the trip point at a clock edge 100 ns, 75 ns or 50 ns after the step, and the bench prints each trip point's shift from the trip point without an excursion. `recovery_lsb` is the larger shift at 100 ns in LSB of vdd/1024, which the row `recovery` of `signoff/sar_core.toml` holds under 0.25 LSB. `tests/test_benches.py` runs the bench on a stand-in whose threshold follows the input through a 30 ns lag and compares each shift with the stand-in's calculated trip point.

The decision bench also sends `inn` of its first comparator to 0.05 V for two cycles and brings it back 100 ns before a clock edge with an overdrive of -1 mV, then does the same from vdd - 0.05 V with +1 mV. Each of those decisions goes against the excursion, so a comparator that has not recovered decides the wrong way and the run stops. `tdec_ns` is the slowest of all six decisions, with 100 fF on each output, and the bench prints the static current of one comparator with its `ibias` as `static_ua`.

| Bench | Time of one run |
|---|---|
| offset, one sample | about 25 s |
| decision, one corner | about 7 s |
