# seacdac

seacdac sizes the capacitor DAC and the comparator of a 10-bit, 3.3 V, 200 kS/s SAR ADC on SKY130's thick-oxide devices, and proves them in ngspice and in layout. Sizing decisions are recorded as code. The tool measures device mismatch on the kit's models, picks sizes from it, renders SPICE netlists from Jinja2 templates, and draws the layout with Magic's device generators.

## Status

The comparator is built from template to layout: a cascoded NMOS preamplifier, a StrongARM latch and an SR latch. Its layout passes DRC, LVS, extraction and the LEF check, and meets the offset and decision-time rows of the specification and the project's own recovery row on its extracted netlist at every corner (see `doc/comparator.rst`). `seacdac match` measures the mismatch of both transistor pairs and of the MIM unit on the kit's models, and each fit agrees with the kit's model cards (see `doc/matching.rst`). `seacdac size` picks the 2 µm MIM unit and the 80 µm / 1 µm nfet input pair from those fits (see `doc/sizing.rst`). The planner proposes the capacitor weights and checks which codes the search reaches with them (see `doc/planner.rst`). The code mapping turns the decisions of a conversion into its code, and runs the paper's traversal rule on a DAC code that moves (see `doc/code_mapping.rst`). The redundant CDAC and the block `sar_core` are generated as schematics from templates, and their benches run on the schematics, since they have no layout yet (see `doc/cdac.rst` and `doc/weights.rst`). The CDAC holds each bottom plate until its driver has taken over and lowers plates before it raises others, so that no switching loses the sampled charge, and the project's rows charge and excursion are met on the schematic. The layouts of the CDAC and of `sar_core` come in a later issue, so the sign-off cannot yet end in SIGNOFF PASS. Every item that is not met or not built yet stands in `signoff/pending`, which CI prints. `doc/design.rst` gives the design of the block and its verification plan, and `doc/design_review.rst` keeps the findings of its reviews.

## Setting up

On a fresh machine, from the project's root:

| Purpose | Command |
|---|---|
| main job on the default design (match, plan, size, netlists, layout) | `make setup all` |
| tests and sign-off | `make setup check` |

`make setup` makes a virtual environment in `.venv` and installs the Python package there with its dependencies (numpy, scipy, jinja2, spicelib, matplotlib, and pytest for the tests). We use one because Debian's Python refuses to install packages outside a virtual environment. The environment is made with `python3`, or with the Python that `PYTHON` names, as in `make setup PYTHON=/usr/bin/python3`, and it is made anew when that Python changes. The other targets run `.venv/bin/python`. `.ci/run` runs `make setup` and `make check` with its caches in a scratch folder.

The package is installed in editable mode because it reads `templates/` from the project's root. A copy installed by `pip install .` refuses to run and says so. The command line takes every path relative to the folder where it runs, which is the project's root. `.venv/bin/seacdac -h` lists the commands, `.venv/bin/seacdac COMMAND -h` lists each option of a command with its default, and `.venv/bin/seacdac --version` prints the version of the installed package. Ctrl-C stops any command with one line on standard error and exit status 130.

## Results

| Result | File | Made by |
|---|---|---|
| device mismatch | `data/matching.json` | `make match` |
| capacitor weights, their bit indices and r_k, and the yield | `design/sar10.plan.toml` | `make plan` |
| coverage plot of the weights | `build/plots/plan.png` | `make plan` |
| sizes | `design/sar10.toml` | `make size` |
| measured capacitor weights | `build/weights.json` | `.venv/bin/seacdac weights build/netlists/sar_core.spice`, after `make netlists` |
| netlists | `build/netlists/comparator.spice`, `cdac.spice` and `sar_core.spice` | `make netlists` |
| Magic script and its log | `build/tcl/comparator.tcl`, `build/tcl/comparator.log` | `make layout` |
| Magic cells | `build/mag/` | `make layout` |
| GDS | `build/gds/comparator.gds` | `make layout` |
| LEF | `build/lef/comparator.lef` | `make layout` |
| sign-off report | `build/signoff/sar_core/report.json`, with each tool's script and log beside it | `make signoff` |

Magic draws into `build/partial/comparator/`, and its files move into place only when it has written a GDS and a LEF and printed its DRC count. A failed run leaves the earlier files as they were and its own files, with Magic's log, in that folder.

To look at the layout with the kit's layer colours, open the GDS in KLayout:

    klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/gds/comparator.gds

Then run the sign-off with `make signoff`, which takes minutes.

## Tools

The flow uses the tools installed on the machine. Nothing here installs or changes them.

| Tool | Used for |
|---|---|
| ngspice | matching benches and the comparator benches |
| Magic | drawing the layout with the kit's device generators, and extraction |
| Netgen | LVS |
| KLayout | the kit's DRC deck |
| SKY130 kit under `PDK_ROOT` | models, device generators and rule decks of sky130A |
| `signoff` | the project's sign-off |

`signoff run signoff/sar_core.toml` is the sign-off. It runs DRC, LVS and extraction on each cell, simulates the benches in `benches/` on the extracted netlists at the corners of the specification, and plants the faults listed in `signoff/sar_core.toml`. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `seacdac match` | the kit's models | `data/matching.json` |
| `seacdac plan` | bits, redundancy and unit sigma, or given weights or a CDAC netlist | the coverage report, `build/plots/plan.png`, and with `--out` the plan file |
| `seacdac size` | `data/matching.json`, `design/sar10.plan.toml`, the input pair's offset target in `design/sar10.toml` | `design/sar10.toml` |
| `seacdac netlist` | `design/sar10.toml`, `templates/` | `build/netlists/{cell}.spice` |
| `seacdac layout` | `design/sar10.toml` | `build/tcl`, `build/mag`, `build/gds`, `build/lef` |
| `seacdac symmetry` | an extracted netlist | the worst coupling asymmetry of each differential pair |
| `seacdac plot` | `data/matching.json`, a `signoff sim` run of the offset bench | `build/plots/matching.png` (the Pelgrom fits of both pairs and the MIM unit), `build/plots/offset.png` |
| `seacdac map` | raw decision words, `design/sar10.toml`, optionally a JSON file of calibrated weights | a code and an over-range flag a word |
| `seacdac model` | `design/sar10.toml`, optionally JSON files of analog and calibrated weights | the missing codes, DNL, INL and ENOB of the behavioural model, `build/plots/model_*.png` |
| `seacdac weights` | a schematic or extracted netlist of `sar_core` or `cdac`, and the kit's tt models or a header that signoff writes | `build/weights.json`, each capacitor's weight in LSB, measured near vcm in one ngspice run |
| `seacdac codes` | the same | the weights, then `nmc`, `missing_codes`, `least_rk_lsb` and `dnl_max_lsb` as figures of the codes bench |
| `seacdac settling` | a netlist of `cdac`, and the kit's tt models or a header that signoff writes | its two ngspice runs in `build/settling`, then prints the weights, the settling figures of `benches/settling.sp`, each conversion's charge error and the top plate's excursion beyond the rails |
| `seacdac traverse` | `design/sar10.toml` or a list of weights, optionally errors on them | the DAC level of every code rising and falling under the interval-slope rule, the levels not reached, the wrong-way steps, `build/traverse/levels.csv`, `build/plots/traverse.png` |

`data/matching.json`, `design/sar10.plan.toml` and `design/sar10.toml` are generated and committed. Each names its generator in its first line. The one value that a designer sets by hand is the input pair's offset target in the `[design]` table of `design/sar10.toml`, which `seacdac size` reads and keeps.

`make coverage` renders the netlists and runs `seacdac plan --from build/netlists/cdac.spice --error 128=+6 --every-code`, which fails unless the CDAC as built reaches every code with the 128 at 134 LSB.
