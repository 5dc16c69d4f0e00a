* cdac: redundant array of cap_mim_m3_1 units with bottom-plate transmission gates
{% macro fet(name, d, g, s, model, w) -%}
{% set b = "vss" if model.startswith("nfet") else "vdd" -%}
{% set nf = [1, (w / switch.finger_w) | round(0, "ceil") | int] | max -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ model }} w={{ "%.6g" % w }} l={{ "%.4g" % switch.l }} nf={{ nf }}
{%- endmacro %}
{% set n = "nfet_g5v0d10v5" %}
{% set p = "pfet_g5v0d10v5" %}
.subckt cdac vdd vss vin vrefp vcm sample sample_d {% for c in capacitors | reverse %}b[{{ c.bit }}] {% endfor %}top

* complements of sample and sample_d
{{ fet("sample_b_n", "sample_b", "sample", "vss", n, switch.sample_n_w) }}
{{ fet("sample_b_p", "sample_b", "sample", "vdd", p, switch.sample_p_w) }}
{{ fet("sample_d_b_n", "sample_d_b", "sample_d", "vss", n, switch.sample_d_n_w) }}
{{ fet("sample_d_b_p", "sample_d_b", "sample_d", "vdd", p, switch.sample_d_p_w) }}

* top-plate gate to vcm, with half-size dummies on the top plate against charge injection
{{ fet("top_n", "top", "sample", "vcm", n, switch.top_n_w) }}
{{ fet("top_p", "top", "sample_b", "vcm", p, switch.top_p_w) }}
{{ fet("top_dummy_n", "top", "sample_b", "top", n, switch.top_n_w / 2) }}
{{ fet("top_dummy_p", "top", "sample", "top", p, switch.top_p_w / 2) }}
{% for c in capacitors %}
{% set i = c.bit %}
{% set w = switch.unit_w * c.weight %}
{% set logic = switch.logic_w * ([1, (c.weight / switch.logic_units) | round(0, "ceil") | int] | max) %}

{% if c.redundant %}
* b[{{ i }}], the redundant {{ c.weight }}: no input gate, and at vss until sample_d falls and b[{{ i }}] is high
{% else %}
* b[{{ i }}], the {{ c.weight }}: input gate while sample_d is high, then vrefp or vss from b[{{ i }}]
{{ fet("input_n%d" % i, "bottom[%d]" % i, "sample_d", "vin", n, w) }}
{{ fet("input_p%d" % i, "bottom[%d]" % i, "sample_d_b", "vin", p, w) }}
{% endif %}
{{ fet("nand_pa%d" % i, "up_b[%d]" % i, "b[%d]" % i, "vdd", p, logic) }}
{{ fet("nand_pb%d" % i, "up_b[%d]" % i, "sample_d_b", "vdd", p, logic) }}
{{ fet("nand_na%d" % i, "up_b[%d]" % i, "b[%d]" % i, "nand[%d]" % i, n, logic) }}
{{ fet("nand_nb%d" % i, "nand[%d]" % i, "sample_d_b", "vss", n, logic) }}
{% if c.redundant %}
{{ fet("up%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vrefp", p, w) }}
{{ fet("down%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vss", n, w) }}
{% else %}
{{ fet("nor_pa%d" % i, "nor[%d]" % i, "b[%d]" % i, "vdd", p, logic) }}
{{ fet("nor_pb%d" % i, "down[%d]" % i, "sample_d", "nor[%d]" % i, p, logic) }}
{{ fet("nor_na%d" % i, "down[%d]" % i, "b[%d]" % i, "vss", n, logic) }}
{{ fet("nor_nb%d" % i, "down[%d]" % i, "sample_d", "vss", n, logic) }}
{{ fet("up%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vrefp", p, w) }}
{{ fet("down%d" % i, "bottom[%d]" % i, "down[%d]" % i, "vss", n, w) }}
{% endif %}
{% for index in range(c.weight) %}
XC{{ i }}_{{ index }} top bottom[{{ i }}] sky130_fd_pr__{{ unit.model }} w={{ "%.4g" % unit.w }} l={{ "%.4g" % unit.l }}
{% endfor %}
{% endfor %}

* terminating unit: samples vin with the binary units, then sits at vss
{{ fet("input_n_terminator", "terminator", "sample_d", "vin", n, switch.unit_w) }}
{{ fet("input_p_terminator", "terminator", "sample_d_b", "vin", p, switch.unit_w) }}
{{ fet("down_terminator", "terminator", "sample_d_b", "vss", n, switch.unit_w) }}
XCterminator top terminator sky130_fd_pr__{{ unit.model }} w={{ "%.4g" % unit.w }} l={{ "%.4g" % unit.l }}
.ends
