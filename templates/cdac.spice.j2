* cdac: redundant array of cap_mim_m3_1 units with bottom-plate transmission gates
{% macro fet(name, d, g, s, model, w, l=switch.l) -%}
{% set b = "vss" if model.startswith("nfet") else "vdd" -%}
{% set nf = [1, (w / switch.finger_w) | round(0, "ceil") | int] | max -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ model }} w={{ "%.6g" % w }} l={{ "%.4g" % l }} nf={{ nf }} {{ junctions(w, nf) }}
{%- endmacro %}
{% macro inverter(name, output, input, n_w, p_w) -%}
{{ fet(name ~ "_n", output, input, "vss", n, n_w) }}
{{ fet(name ~ "_p", output, input, "vdd", p, p_w) }}
{%- endmacro %}
{% set n = "nfet_g5v0d10v5" %}
{% set p = "pfet_g5v0d10v5" %}
.subckt cdac vdd vss vin vrefp vcm sample sample_d {% for c in capacitors | reverse %}b[{{ c.bit }}] {% endfor %}top

* complement of sample for the top-plate gate
{{ inverter("sample_b", "sample_b", "sample", switch.sample_n_w, switch.sample_p_w) }}

* Driver enables from the falling edge of sample_d, enable_b one inverter after enable. The
* input gates open three inverters after enable_b, so that every bottom plate is held by its
* input gate until its driver has taken over and none floats at the hand-over.
{{ inverter("enable", "enable", "sample_d", switch.enable_n_w, switch.enable_p_w) }}
{{ inverter("enable_b", "enable_b", "enable", switch.enable_n_w, switch.enable_p_w) }}
{{ inverter("hold_early", "hold_early", "enable_b", switch.logic_w, 2 * switch.logic_w) }}
{{ inverter("hold_late_b", "hold_late_b", "hold_early", switch.logic_w, 2 * switch.logic_w) }}
{{ inverter("hold_b", "hold_b", "hold_late_b", switch.hold_n_w, switch.hold_p_w) }}
{{ inverter("hold", "hold", "hold_b", switch.hold_n_w, switch.hold_p_w) }}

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
* b[{{ i }}], the {{ c.weight }}: input gate until the driver has taken over, then vrefp or vss from b[{{ i }}]
{{ fet("input_n%d" % i, "bottom[%d]" % i, "hold", "vin", n, w) }}
{{ fet("input_p%d" % i, "bottom[%d]" % i, "hold_b", "vin", p, w) }}
{% endif %}

* A rising b[{{ i }}] reaches the drivers as late[{{ i }}] only after the delay, and a falling one at
* once, so that in every switching the plate that falls moves before the plate that rises.
{{ fet("slow_n%d" % i, "slow[%d]" % i, "b[%d]" % i, "vss", n, switch.delay_n_w, switch.delay_l) }}
{{ fet("slow_p%d" % i, "slow[%d]" % i, "b[%d]" % i, "vdd", p, switch.delay_p_w) }}
{{ fet("slow_cap%d" % i, "vss", "slow[%d]" % i, "vss", n, switch.delay_cap_w, switch.delay_cap_l) }}
{{ inverter("late%d" % i, "late[%d]" % i, "slow[%d]" % i, switch.late_n_w, switch.late_p_w) }}

* gates of the drivers
{{ fet("nand_pa%d" % i, "up_b[%d]" % i, "late[%d]" % i, "vdd", p, logic) }}
{{ fet("nand_pb%d" % i, "up_b[%d]" % i, "enable", "vdd", p, logic) }}
{{ fet("nand_na%d" % i, "up_b[%d]" % i, "late[%d]" % i, "nand[%d]" % i, n, logic) }}
{{ fet("nand_nb%d" % i, "nand[%d]" % i, "enable", "vss", n, logic) }}
{% if c.redundant %}
{{ fet("up%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vrefp", p, w) }}
{{ fet("down%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vss", n, w) }}
{% else %}
{{ fet("nor_pa%d" % i, "nor[%d]" % i, "late[%d]" % i, "vdd", p, logic) }}
{{ fet("nor_pb%d" % i, "down[%d]" % i, "enable_b", "nor[%d]" % i, p, logic) }}
{{ fet("nor_na%d" % i, "down[%d]" % i, "late[%d]" % i, "vss", n, logic) }}
{{ fet("nor_nb%d" % i, "down[%d]" % i, "enable_b", "vss", n, logic) }}
{{ fet("up%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vrefp", p, w) }}
{{ fet("down%d" % i, "bottom[%d]" % i, "down[%d]" % i, "vss", n, w) }}
{% endif %}
{% for index in range(c.weight) %}
XC{{ i }}_{{ index }} top bottom[{{ i }}] sky130_fd_pr__{{ unit.model }} w={{ "%.4g" % unit.w }} l={{ "%.4g" % unit.l }}
{% endfor %}
{% endfor %}

* terminating unit: samples vin with the binary units, then sits at vss
{{ fet("input_n_terminator", "terminator", "hold", "vin", n, switch.unit_w) }}
{{ fet("input_p_terminator", "terminator", "hold_b", "vin", p, switch.unit_w) }}
{{ fet("down_terminator", "terminator", "enable", "vss", n, switch.unit_w) }}
XCterminator top terminator sky130_fd_pr__{{ unit.model }} w={{ "%.4g" % unit.w }} l={{ "%.4g" % unit.l }}
.ends
