* comparator: cascoded preamplifier, StrongARM latch and SR latch
{% macro fet(name, d, g, s, role) -%}
{% set x = device[role] -%}
{% set b = "vss" if x.model.startswith("nfet") else "vdd" -%}
{% if x.matched -%}
X{{ name }}a {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ x.model }} w={{ "%.4g" % (x.w / 2) }} l={{ "%.4g" % x.l }} nf={{ x.nf }} {{ junctions(x.w / 2, x.nf) }}
X{{ name }}b {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ x.model }} w={{ "%.4g" % (x.w / 2) }} l={{ "%.4g" % x.l }} nf={{ x.nf }} {{ junctions(x.w / 2, x.nf) }}
{% else -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ x.model }} w={{ "%.4g" % x.w }} l={{ "%.4g" % x.l }} nf={{ x.nf }} {{ junctions(x.w, x.nf) }}
{% endif -%}
{% endmacro %}
.subckt comparator vdd vss inp inn ibias clk outp outn

* bias from ibias
{{ fet("bias", "ibias", "ibias", "vss", "bias") | trim }}
{{ fet("tail", "tail", "ibias", "vss", "tail") | trim }}
{{ fet("cascode_sink", "vcasc", "ibias", "vss", "cascode_sink") | trim }}
{{ fet("cascode_diode", "vcasc", "vcasc", "vdd", "cascode_diode") | trim }}

* preamplifier
{{ fet("input_p", "drain_p", "inp", "tail", "input") | trim }}
{{ fet("input_n", "drain_n", "inn", "tail", "input") | trim }}
{{ fet("cascode_p", "pre_n", "vcasc", "drain_p", "cascode") | trim }}
{{ fet("cascode_n", "pre_p", "vcasc", "drain_n", "cascode") | trim }}
{{ fet("load_p", "pre_n", "pre_n", "vdd", "load") | trim }}
{{ fet("load_n", "pre_p", "pre_p", "vdd", "load") | trim }}

* bleed currents that keep each cascode and load on when its input device is cut off
{{ fet("bleed_p", "drain_p", "ibias", "vss", "bleed") | trim }}
{{ fet("bleed_n", "drain_n", "ibias", "vss", "bleed") | trim }}

* StrongARM latch
{{ fet("latch_tail", "latch_s", "clk", "vss", "latch_tail") | trim }}
{{ fet("latch_input_p", "latch_xp", "pre_p", "latch_s", "latch_input") | trim }}
{{ fet("latch_input_n", "latch_xn", "pre_n", "latch_s", "latch_input") | trim }}
{{ fet("latch_ncross_p", "latch_p", "latch_n", "latch_xp", "latch_ncross") | trim }}
{{ fet("latch_ncross_n", "latch_n", "latch_p", "latch_xn", "latch_ncross") | trim }}
{{ fet("latch_pcross_p", "latch_p", "latch_n", "vdd", "latch_pcross") | trim }}
{{ fet("latch_pcross_n", "latch_n", "latch_p", "vdd", "latch_pcross") | trim }}
{{ fet("reset_p", "latch_p", "clk", "vdd", "latch_reset") | trim }}
{{ fet("reset_n", "latch_n", "clk", "vdd", "latch_reset") | trim }}
{{ fet("reset_xp", "latch_xp", "clk", "vdd", "latch_reset") | trim }}
{{ fet("reset_xn", "latch_xn", "clk", "vdd", "latch_reset") | trim }}

* SR latch of two NAND gates, outp high when inp is above inn
* The latch outputs drive the NMOS next to vss. On the NMOS next to the output they would
* see a gate capacitance that depends on the held state, which the latch takes as hysteresis.
{{ fet("nand_p_pa", "outp", "latch_p", "vdd", "gate_p") | trim }}
{{ fet("nand_p_pb", "outp", "outn", "vdd", "gate_p") | trim }}
{{ fet("nand_p_na", "outp", "outn", "nand_p_mid", "gate_n") | trim }}
{{ fet("nand_p_nb", "nand_p_mid", "latch_p", "vss", "gate_n") | trim }}
{{ fet("nand_n_pa", "outn", "latch_n", "vdd", "gate_p") | trim }}
{{ fet("nand_n_pb", "outn", "outp", "vdd", "gate_p") | trim }}
{{ fet("nand_n_na", "outn", "outp", "nand_n_mid", "gate_n") | trim }}
{{ fet("nand_n_nb", "nand_n_mid", "latch_n", "vss", "gate_n") | trim }}
.ends comparator
