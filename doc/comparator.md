# Comparator

## Design

The comparator is a cascoded preamplifier in front of a StrongARM latch, with an SR latch of two NAND gates that holds the decision for the register. The NMOS input pair draws a 10 uA tail mirrored from `ibias`. An NMOS cascode on each input drain takes its gate `vcasc` from a wide PMOS diode fed by a 2.5 uA sink, so `vcasc` sits about one PMOS threshold below `vdd`. Diode-connected PMOS loads set a gain of 5.4 to 6.4. With the bias branch the preamplifier draws 15 uA.

The sizes and the reason for each are in `src/seacdac/comparator.py`, and `seacdac size` writes them with the input pair into `design/sar10.toml`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.3 V supply and ground |
| inp, inn | input | compared inputs at about vdd/2; the CDAC top plate goes on `inn` |
| ibias | input | 2.5 uA into the pin |
| clk | input | high to decide, low to precharge the latch |
| outp, outn | output | outp high when inp is above inn, held while clk is low |

Each NAND gate has the latch output on the NMOS next to `vss` and the cross-coupled output on the NMOS next to its own output. In the other order the NMOS that a latch node drives has its channel formed or not depending on the held state, and the latch takes the previous decision as hysteresis. For the mismatch draw of seed 1 at tt the offset bench measures 1.29 mV of hysteresis in the other order and 0.05 mV in this one (`tests/test_comparator.py`). Over the 40 samples below it stays between 0.01 mV and 0.06 mV.

## Results on the schematic

The decision bench gives these figures, from `signoff sim signoff/sar_core.toml decision --schematic --corner CORNER`.

| Corner | Decision at 1 mV (ns) | Kickback (mV) | Kickback (LSB of 3.22 mV) | Gain | Pair vds (mV) | Cascode vds (mV) |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 1.32 | 0.018 | 0.006 | 6.00 | 382 | 674 |
| ss, 3.0 V, 125 C | 2.23 | 0.038 | 0.012 | 5.45 | 322 | 488 |
| ff, 3.6 V, -40 C | 0.86 | 0.025 | 0.008 | 6.42 | 473 | 824 |

The model's vdsat is 42 mV to 71 mV for the input pair and 98 mV to 168 mV for the cascodes over the three corners, and `tests/test_comparator.py` holds each vds at least 100 mV above it.

Over 40 mismatch samples at tt, `signoff sim -j 3 signoff/sar_core.toml offset --schematic --corner tt --samples 40` gives an offset sigma of 1.26 mV with a mean of 0.05 mV, against a limit of 2.0 mV.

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

`seacdac layout` draws every transistor with the kit's generator and places the rows as mirror images about the cell's vertical centre line. The input pair, the latch input pair and the latch's cross-coupled NMOS pair are each interdigitated as ABBA in their own p-tap ring tied to `vss`, and the PMOS devices sit in n-wells tied to `vdd`. Each net has one metal4 track with metal3 drops to its pins. The two nets of a differential pair get tracks of equal span, stacked between supply shields so that both see the same neighbours. Every port and the preamplifier outputs `pre_p` and `pre_n` are labelled on metal4 in the top cell, and Magic writes the LEF from the finished layout.

`seacdac symmetry NETLIST` compares, for each differential pair and every other net, the coupling of the p side with the mirrored coupling of the n side in an extracted netlist, and passes when they agree within 0.5 fF or 10 %. We use it while drawing. It does not gate CI.

## Results after extraction

These figures come from the sign-off run inside `.ci/run` at commit d12f075, on the comparator that Magic extracted with its wiring capacitance.

| Figure | tt, 3.3 V, 27 C | ss, 3.0 V, 125 C | ff, 3.6 V, -40 C | Limit |
|---|---|---|---|---|
| Decision at 1 mV (ns) | 3.01 | 5.11 | 1.95 | 20 |
| Kickback on 9.9 pF (mV) | 0.101 | 0.077 | 0.141 | |
| Gain | 6.00 | 5.43 | 6.45 | |

| Figure | Value |
|---|---|
| Offset sigma, 40 samples at tt | 1.36 mV (limit 2.0 mV) |
| Mean offset, 40 samples at tt | +0.52 mV |
| Largest hysteresis of a sample | 0.061 mV |
| Offset sigma with the planted small_input_pair fault | 3.04 mV |
| Area | 47.93 um x 64.65 um = 3,137 um2 |
| Wiring capacitance | 496 fF |

The largest kickback, 0.141 mV at ff, is 0.044 LSB of 3.22 mV, against the plan's budget of 0.05 LSB and the limit of 0.25 LSB for the whole block. The extracted comparator has a mean offset of +0.52 mV where the schematic has none. The remaining asymmetry lies at the ends of the ABBA rows, where `seacdac symmetry` finds latch_xp 0.9 fF heavier to `vss` than latch_xn. The area is 137 um2 over the plan's budget of 3,000 um2 for the comparator, which the block's limit of 50,000 um2 absorbs.

## Benches

`benches/offset.sp` finds the trip point by bisection over ±25 mV to 0.025 mV, once after each held state of the SR latch, and prints their mean as `vos_mv` and half their difference as `hysteresis_mv`. At the start of each step two bench sources pull `outp` and `outn` to the chosen state for 0.5 ns, and the clock rises 60 ns later. Each step alters the input sources and reruns a 71 ns transient without `reset`, so a run keeps one mismatch draw. With `searches` set to 2 the run repeats the whole search. For seed 1 both searches give the same offset, and seed 2 gives another (`tests/test_benches.py`). A run stops with an error when the offset lies outside the range or an output does not settle.

`benches/decision.sp` drives two comparators from one clock that stays high 20 ns and low 300 ns. The first sees ideal inputs at -1 mV, +1 mV and -1 mV, with 10 fF on each output, and `tdec_ns` is the longest time from a clock edge to the later of the two outputs crossing vdd/2. The second compares vcm plus twice that overdrive with a 9.9 pF capacitor at vcm, and `kick_mv` is the largest excursion of the capacitor after any of the four measured clock edges. A decision that comes after the clock has fallen, or a crossing that is not found, stops the run. The bench also prints the gain and both drain-source voltages at the operating point.

| Bench | Time of one run |
|---|---|
| offset, one sample | about 25 s |
| decision, one corner | about 7 s |
