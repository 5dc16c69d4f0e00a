# Comparator

## Design

The comparator is a cascoded preamplifier in front of a StrongARM latch, with an SR latch of two NAND gates that holds the decision for the register. The NMOS input pair draws a 10 uA tail mirrored from `ibias`. An NMOS cascode on each input drain takes its gate `vcasc` from a wide PMOS diode fed by a 2.5 uA sink, so `vcasc` sits about one PMOS threshold below `vdd`. Diode-connected PMOS loads set a gain of 4.9 to 5.9. With the bias branch the preamplifier draws 15 uA.

A long NMOS on each input drain sinks a bleed current of half of `ibias`. When the top plate sits near a rail, one input device cuts off. Without the bleed its cascode and diode load would carry no current, and the load's drain would float up by more than a volt and take over 100 ns to come back. With the bleed both stay on, so the preamplifier output moves a few hundred millivolts and returns within the time the cycle leaves it. The bleed adds 2.5 uA and lowers the gain from 6.0 to 5.4 at tt.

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

The decision bench gives these figures, from `signoff sim signoff/sar_core.toml decision --schematic --corner CORNER` at commit fb762eb. The decision time is the slowest of six decisions with 100 fF on each output.

| Corner | Decision at 1 mV (ns) | Kickback (mV) | Kickback (LSB) | Gain | Pair vds (mV) | Cascode vds (mV) | Static current (uA) |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 3.55 | 0.020 | 0.006 | 5.44 | 368 | 617 | 17.7 |
| ss, 3.0 V, 125 C | 5.81 | 0.067 | 0.023 | 4.93 | 301 | 415 | 18.2 |
| ff, 3.6 V, -40 C | 2.43 | 0.024 | 0.007 | 5.87 | 463 | 782 | 16.9 |

The static current includes the 2.5 uA of `ibias`. By hand the branches draw 2.5 uA in the bias diode, 10 uA in the tail, 2.5 uA in the cascode sink and 2.5 uA in the two bleed devices, 17.5 uA in all.

The model's vdsat is 42 mV to 71 mV for the input pair and 98 mV to 168 mV for the cascodes over the three corners, and `tests/test_comparator.py` holds each vds at least 100 mV above it.

Over 40 mismatch samples at tt, `signoff sim -j 4 signoff/sar_core.toml offset --schematic --corner tt --samples 40` at commit fb762eb gives an offset sigma of 1.33 mV with a mean of 0.08 mV, against a limit of 2.0 mV.

## Offset against a hand estimate

The pair coefficients of the model card are 11.6 mV um for the nfet and 17.0 mV um for the pfet (8.2 and 12 mV um for one device). Loads and latch input refer to the input through the gain of 5.44 at tt. The bleed devices refer to it through the ratio of their transconductance to the input pair's, so we take their share from an operating point instead. `doc/review/bleed_share.py` puts the pair sigma of their gates, 2.05 mV, on one of them and finds the trip point 0.20 mV away (10.3 uS against 104 uS gives the same by hand).

| Share | Area of one side (um2) | Sigma at the input (mV) |
|---|---|---|
| Input pair | 80 | 1.30 |
| Loads | 100 | 0.31 |
| Latch input pair | 30 | 0.39 |
| Bleed devices | 32 | 0.20 |
| Together | | 1.40 |

The 40-sample sigma is 0.95 of the estimate, within the 11 % standard error of a 40-sample sigma. The estimate leaves out the latch's cross-coupled pairs. `tests/test_offset.py` repeats this comparison from the committed samples and fails outside a factor of 1.4.

## Layout

`seacdac layout` draws the comparator with the kit's device generators as a mirror image about its vertical centre line, in nets as well as in shapes. Each matched pair is ABBA in its own p-tap ring, with a tap band between the two inner halves, so that every half has a tap on one side and a half of the other device on the other. The bias, tail, cascode sink and latch tail devices are drawn as two halves in parallel, one on each side, and LVS merges each pair of halves into the netlist's one device. The two bleed devices share a ring under the latch input pair, `Xbleed_p` on the left and `Xbleed_n` on the right. Their drains lie just above the `drain_p` and `drain_n` tracks and their gates just under the `ibias` track, and their sources reach `vss` through the shields beside the drain tracks.

Each net has a horizontal metal4 track, and each pin a vertical metal3 stub to it. The floorplan names, for each group of tracks, a ring or the channel above a row of rings, and the order of the nets in the group. The generator lays each group on the first free grid rows at its place and starts the next row of rings one track pitch (0.7 um) above the last track of the channel below, so the channels follow the device sizes. A pin that finds no free column to its net's track takes the nearest other track of its net, which is a shield of a supply, or else a feeder. A feeder is a piece of metal4 on a free row of a channel that carries the pin sideways to a column from which a stub reaches the track. When no row is free for a feeder, the generator adds one to that channel and routes again, up to eight rows in all. A shield joins the rest of its net through a ring's tap whose own stub reaches the main track, and a net whose pieces would meet only through the substrate stops the generator. So does a size that cannot be routed, with the net and the device named, before Magic runs.

Both outer halves of an ABBA row are on the p side, so a stub that runs beside them couples to the p side only. The router therefore keeps stubs from outside a pair's ring off the columns beside the pair's stubs, and `vcasc`, which comes down from the diode, has its track above the latch instead of beside the pairs' rings. A flip of the SR latch kicks the preamplifier outputs through the wiring, so the router leaves three free columns between the stubs of `pre_p` or `pre_n` and those of `outp` or `outn`.

At commit 3f8e82a the committed sizes give a cell of 49.63 um by 68.62 um, which the sign-off counts as 3,446 um2. The bleed ring adds 198 um2 to the 3,247 um2 of commit e7e4d33, and the cell is 446 um2 over the plan's budget of 3,000 um2 for the comparator (seacdac architecture, Budgets).

`seacdac symmetry NETLIST` compares, for each differential pair and every other net, the coupling of the p side with the mirrored coupling of the n side in an extracted netlist, and passes when they agree within 0.5 fF or 10 %. We use it while drawing, and it does not gate CI. On the comparator that `signoff run signoff/sar_core.toml --only drc,lvs,pex,lef` extracts at commit 3f8e82a, `seacdac symmetry build/signoff/sar_core/netlists/comparator.spice` finds all 98 comparisons within the limit. The worst is `pre_p` to `latch_xn` against `pre_n` to `latch_xp`, which differ by 0.28 fF, where they differed by 0.30 fF at commit e7e4d33.

### Size sets

`tests/cases/sizes.toml` lists size sets over the committed design that `seacdac size` or a user may choose. `tests/test_layout.py` renders a script for each set, and its tests marked `magic` draw every set, three Magic runs at once, and require a DRC count of 0 and every device of the netlist in the saved cell. A set that cannot be drawn stays in the file with the reason in `miss`, and its tests are expected failures. At commit 3f8e82a all 34 sets draw, and the file's tests take about 75 s on three cores.

We also ran each set through `signoff run signoff/sar_core.toml --only drc,lvs,pex,lef` after `make netlists layout DESIGN=...` at commit 3f8e82a. Every set passes the kit's DRC and LVS with its 37 devices and 8 ports, and PEX and LEF pass too. The table gives each set with its cell size and the rows that the router added to the channels for feeders. Narrow loads put the pins of `pre_p` and `pre_n` over the latch's cross-coupled pair, so they reach their tracks through feeders on one more row under the loads.

| Set | Sizes that differ from the committed design | Cell (um) | Feeder rows |
|---|---|---|---|
| `committed` | none | 49.63 x 68.61 | 0 |
| `input_20_by_1` | input 20/1 | 49.63 x 65.11 | 0 |
| `input_20_by_2` | input 20/2 | 79.73 x 65.11 | 0 |
| `input_40_by_1` | input 40/1 | 49.63 x 65.81 | 0 |
| `input_40_by_2` | input 40/2 | 79.73 x 65.81 | 0 |
| `input_80_by_2` | input 80/2 | 79.73 x 68.61 | 0 |
| `input_160_by_1` | input 160/1 | 49.63 x 73.52 | 0 |
| `input_160_by_2` | input 160/2 | 79.73 x 73.52 | 0 |
| `input_20_by_1_two_fingers` | input 20/1 nf 2 | 49.63 x 68.61 | 0 |
| `input_160_by_2_sixteen_fingers` | input 160/2 nf 16 | 152.65 x 68.61 | 0 |
| `load_1_by_1` | load 1/1 | 49.63 x 64.81 | 1 |
| `load_4_by_4` | load 4/4 | 49.63 x 65.61 | 0 |
| `load_10_by_1` | load 10/1 | 49.63 x 69.31 | 1 |
| `load_1_by_10` | load 1/10 | 49.63 x 64.11 | 0 |
| `load_1_by_1_one_finger` | load 1/1 nf 1 | 49.63 x 65.31 | 1 |
| `load_10_by_10_four_fingers` | load 10/10 nf 4 | 85.78 x 66.11 | 0 |
| `load_10_by_1_one_finger` | load 10/1 nf 1 | 49.63 x 74.31 | 1 |
| `tail_half` | tail 4/2 | 49.63 x 66.52 | 0 |
| `tail_twice` | tail 16/2 | 49.63 x 72.11 | 0 |
| `bleed_half` | bleed 2/8 | 49.63 x 66.52 | 0 |
| `bleed_twice` | bleed 8/8 | 49.63 x 72.11 | 0 |
| `bleed_length_half` | bleed 4/4 | 49.63 x 68.61 | 0 |
| `bleed_length_twice` | bleed 4/16 | 58.34 x 68.61 | 0 |
| `latch_half` | latch_input 15/1, latch_tail 2/0.5, latch_ncross 4/1, latch_pcross 4/1, latch_reset 0.5/0.5, gate_n 0.5/0.5, gate_p 0.5/0.5 | 49.63 x 66.52 | 0 |
| `latch_twice` | latch_input 60/1, latch_tail 8/0.5, latch_ncross 16/1, latch_pcross 16/1, latch_reset 2/0.5, gate_n 2/0.5, gate_p 2/0.5 | 49.63 x 76.31 | 0 |
| `latch_length_twice` | latch_input 30/2, latch_ncross 8/2, latch_pcross 8/2, latch_tail 4/1 | 66.23 x 69.31 | 1 |
| `gates_length_twice` | latch_reset 1/1, gate_n 1/1, gate_p 1/1 | 49.63 x 68.61 | 0 |
| `bias_twice` | bias 4/2, cascode_sink 4/2 | 49.63 x 68.61 | 0 |
| `cascode_half` | cascode 2.5/1, cascode_diode 40/2 | 49.63 x 67.92 | 0 |
| `cascode_twice` | cascode 10/1, cascode_diode 160/2 | 49.63 x 78.42 | 0 |
| `all_smallest` | input 20/1, load 1/1, tail 4/2, bleed 2/8, latch_input 15/1, latch_tail 2/0.5, latch_ncross 4/1, latch_pcross 4/1, latch_reset 0.5/0.5, gate_n 0.5/0.5, gate_p 0.5/0.5 | 49.63 x 55.02 | 1 |
| `all_largest` | input 160/2, load 10/10, tail 16/2, bleed 8/8, latch_input 60/1, latch_tail 8/0.5, latch_ncross 16/1, latch_pcross 16/1, latch_reset 2/0.5, gate_n 2/0.5, gate_p 2/0.5 | 79.73 x 88.92 | 0 |
| `all_largest_long` | input 160/2, load 10/10, tail 16/2, bleed 8/16, latch_input 60/2, latch_tail 8/1, latch_ncross 16/2, latch_pcross 16/2, latch_reset 2/1, gate_n 2/1, gate_p 2/1 | 79.73 x 89.61 | 1 |
| `all_smallest_few_fingers` | input 20/1 nf 2, load 1/1 nf 1, tail 4/2, bleed 2/4, latch_input 15/1 nf 2, latch_tail 2/0.5, latch_ncross 4/1 nf 1, latch_pcross 4/1 nf 1, latch_reset 0.5/0.5, gate_n 0.5/0.5, gate_p 0.5/0.5 | 48.36 x 61.12 | 1 |

## Results after extraction

These figures come from the sign-off run inside `.ci/run` at commit fb762eb, on the comparator that Magic extracted with its wiring capacitance. The decision time is the slowest of six decisions with 100 fF on each output, two of them 100 ns after an excursion of `inn` to a rail.

| Figure | tt, 3.3 V, 27 C | ss, 3.0 V, 125 C | ff, 3.6 V, -40 C | Limit |
|---|---|---|---|---|
| Decision at 1 mV (ns) | 5.37 | 9.27 | 3.56 | 20 |
| Decision at 1 mV from a settled input (ns) | 5.27 | 9.01 | 3.49 | |
| Recovery, shift 100 ns after a rail (LSB) | 0.030 | 0.108 | 0.014 | 0.25 |
| Kickback on 9.9 pF (mV) | 0.066 | 0.061 | 0.083 | |
| Gain | 5.62 | 5.12 | 5.97 | |
| Static current with ibias (uA) | 18.4 | 19.2 | 17.2 | |

The recovery bench first started from 0.05 V and vdd - 0.05 V, which gave the recovery row above. It now starts from -0.03 V (low) and vdd - 0.01 V (high), the lowest and highest top plate that the CDAC's settling bench reports at any corner, rounded outwards (`doc/cdac.rst`). `signoff sim -j 3 signoff/sar_core.toml recovery` at commit 58a4b37, on the same extracted comparator, gives these shifts of the trip point in mV.

| Corner | Low, 100 ns | Low, 75 ns | Low, 50 ns | High, 100 ns | High, 75 ns | High, 50 ns | Recovery (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 0.12 | 0.93 | 7.01 | -0.02 | -0.24 | -2.10 | 0.038 |
| ss | 0.32 | 1.95 | 11.28 | -0.12 | -0.66 | -3.93 | 0.108 |
| ff | 0.02 | 0.61 | 6.13 | -0.05 | -0.15 | -1.37 | 0.014 |

At ss the shift stays within 0.25 LSB from 90 ns after the step on, and not at 85 ns (`.venv/bin/python doc/review/recovery_delays.py` at commit fb762eb, on the netlist that `signoff run signoff/sar_core.toml --only pex` extracts). So the CDAC's top plate must be settled 100 ns before each clock, with 10 ns to spare.

| Figure | Value |
|---|---|
| Offset sigma, 40 samples at tt | 1.37 mV (limit 2.0 mV) |
| Offset sigma, 40 samples at ss and at ff | 1.40 mV and 1.36 mV |
| Mean offset, 40 samples at tt | -0.19 mV |
| Largest hysteresis of a sample | 0.012 mV |
| Offset sigma with the planted small_input_pair fault | 2.10 mV |
| Area | 49.63 um x 68.62 um = 3,446 um2 |
| Wiring capacitance | 543 fF |

The ss and ff sigmas come from `signoff sim -j 2 signoff/sar_core.toml offset --corner CORNER --samples 40` at commit fb762eb. The 40 samples of the extracted netlist are other draws than the schematic's, because the extracted netlist holds the devices in another order. The fault is caught by a margin of only 0.10 mV on these fixed draws.

The largest kickback, 0.083 mV at ff, is 0.026 LSB of 3.22 mV, within the plan's budget of 0.05 LSB. It fell from 0.192 mV at ff at commit e7e4d33, while the schematic's kickback stayed near 0.024 mV at ff, so the change came with the new layout. We have not traced it further. The area is 446 um2 over the plan's budget of 3,000 um2 for the comparator, which the block's limit of 50,000 um2 absorbs.

## Benches

`benches/offset.sp` finds the trip point by bisection over ±25 mV to 0.025 mV, once after each held state of the SR latch, and prints their mean as `vos_mv` and half their difference as `hysteresis_mv`. At the start of each step two bench sources pull `outp` and `outn` to the chosen state for 0.5 ns, and the clock rises 60 ns later. Each step alters the input sources and reruns a 71 ns transient without `reset`, so a run keeps one mismatch draw. With `searches` set to 2 the run repeats the whole search. For seed 1 both searches give the same offset, and seed 2 gives another (`tests/test_benches.py`). A run stops with an error when the offset lies outside the range or an output does not settle.

`benches/decision.sp` drives two comparators from one clock that stays high 20 ns and low 300 ns. The first sees ideal inputs at -1 mV, +1 mV and -1 mV, and `tdec_ns` is the longest time from a clock edge to the later of the two outputs crossing vdd/2. The second compares vcm plus twice that overdrive with a 9.9 pF capacitor at vcm, and `kick_mv` is the largest excursion of the capacitor after any of the four measured clock edges. A decision that comes after the clock has fallen, or a crossing that is not found, stops the run. The bench also prints the gain and both drain-source voltages at the operating point.

`benches/recovery.sp` holds `inn` at -0.03 V or at vdd - 0.01 V from the operating point on, clocks one decision during that excursion, and steps `inn` in 1 ns to vcm plus a residual. A bisection over ±200 mV to 0.025 mV finds the trip point at a clock edge 100 ns, 75 ns or 50 ns after the step, and the bench prints each trip point's shift from the trip point without an excursion. `recovery_lsb` is the larger shift at 100 ns in LSB of vdd/1024, which the row `recovery` of `signoff/sar_core.toml` holds under 0.25 LSB. `tests/test_benches.py` runs the bench on a stand-in whose threshold follows the input through a 30 ns lag and compares each shift with the stand-in's calculated trip point.

The decision bench also sends `inn` of its first comparator to 0.05 V for two cycles and brings it back 100 ns before a clock edge with an overdrive of -1 mV, then does the same from vdd - 0.05 V with +1 mV. Each of those decisions goes against the excursion, so a comparator that has not recovered decides the wrong way and the run stops. `tdec_ns` is the slowest of all six decisions, with 100 fF on each output, and the bench prints the static current of one comparator with its `ibias` as `static_ua`.

| Bench | Time of one run |
|---|---|
| offset, one sample | about 25 s |
| decision, one corner | about 40 s |
| recovery, one corner | about 60 s |
