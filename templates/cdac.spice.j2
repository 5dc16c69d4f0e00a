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
{% macro nor(name, output, a, b) -%}
{{ fet(name ~ "_pa", name ~ "_series", a, "vdd", p, 4 * switch.logic_w) }}
{{ fet(name ~ "_pb", output, b, name ~ "_series", p, 4 * switch.logic_w) }}
{{ fet(name ~ "_na", output, a, "vss", n, switch.logic_w) }}
{{ fet(name ~ "_nb", output, b, "vss", n, switch.logic_w) }}
{%- endmacro %}
{% set n = "nfet_g5v0d10v5" %}
{% set p = "pfet_g5v0d10v5" %}
.subckt cdac vdd vss vin vrefp vcm sample sample_d {% for c in capacitors | reverse %}b[{{ c.bit }}] {% endfor %}top

* complement of sample for the top-plate gate
{{ inverter("sample_b", "sample_b", "sample", switch.sample_n_w, switch.sample_p_w) }}

* Hand-over, break before make. A two-phase generator of cross-coupled NOR gates turns the
* input gates off before it engages the drivers on the falling edge of sample_d, and turns the
* drivers off before it closes the input gates on the rising edge. engage waits for hold, the
* last of the input gates' gates to move, and hold waits for a delayed copy of enable.
{{ inverter("sample_d_b", "sample_d_b", "sample_d", switch.logic_w, 2 * switch.logic_w) }}
{{ nor("hold_pre", "hold_pre", "sample_d_b", "enable_late") }}
{{ inverter("hold_b", "hold_b", "hold_pre", switch.hold_n_w, switch.hold_p_w) }}
{{ inverter("hold", "hold", "hold_b", switch.hold_n_w, switch.hold_p_w) }}
{{ nor("engage", "engage", "sample_d", "hold") }}

* enable and enable_b from engage through matched paths, an inverter against an always-on
* transmission gate of the same devices, so that the up and down drivers engage together
{{ inverter("enable_head", "enable_head", "engage", switch.logic_w, 2 * switch.logic_w) }}
{{ fet("pass_n", "engage_pass", "vdd", "engage", n, switch.logic_w) }}
{{ fet("pass_p", "engage_pass", "vss", "engage", p, 2 * switch.logic_w) }}
{{ inverter("enable", "enable", "enable_head", switch.enable_n_w, switch.enable_p_w) }}
{{ inverter("enable_b", "enable_b", "engage_pass", switch.enable_n_w, switch.enable_p_w) }}
{{ inverter("enable_late_b", "enable_late_b", "enable", switch.logic_w, 2 * switch.logic_w) }}
{{ inverter("enable_late", "enable_late", "enable_late_b", switch.logic_w, 2 * switch.logic_w) }}

* top-plate gate to vcm, with half-size dummies on the top plate against charge injection
{{ fet("top_n", "top", "sample", "vcm", n, switch.top_n_w) }}
{{ fet("top_p", "top", "sample_b", "vcm", p, switch.top_p_w) }}
{{ fet("top_dummy_n", "top", "sample_b", "top", n, switch.top_n_w / 2) }}
{{ fet("top_dummy_p", "top", "sample", "top", p, switch.top_p_w / 2) }}
{% for c in capacitors %}
{% set i = c.bit %}
{% set input_w = [minimum_w, switch.input_unit_w * c.weight] | max %}
{% set up_w = [minimum_w, switch.up_unit_w * c.weight] | max %}
{% set down_w = [minimum_w, switch.down_unit_w * c.weight] | max %}
{% set logic = switch.logic_w * ([1, (c.weight / switch.logic_units) | round(0, "ceil") | int] | max) %}

{% if c.redundant %}
* b[{{ i }}], the redundant {{ c.weight }}: no input gate, and at vss until sample_d falls and b[{{ i }}] is high
{% else %}
* b[{{ i }}], the {{ c.weight }}: input gate while tracking, then vrefp or vss from b[{{ i }}]
{{ fet("input_n%d" % i, "bottom[%d]" % i, "hold", "vin", n, input_w) }}
{{ fet("input_p%d" % i, "bottom[%d]" % i, "hold_b", "vin", p, input_w) }}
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
{{ fet("up%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vrefp", p, up_w) }}
{{ fet("down%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vss", n, down_w) }}
{% else %}
{{ fet("nor_pa%d" % i, "nor[%d]" % i, "late[%d]" % i, "vdd", p, logic) }}
{{ fet("nor_pb%d" % i, "down[%d]" % i, "enable_b", "nor[%d]" % i, p, logic) }}
{{ fet("nor_na%d" % i, "down[%d]" % i, "late[%d]" % i, "vss", n, logic) }}
{{ fet("nor_nb%d" % i, "down[%d]" % i, "enable_b", "vss", n, logic) }}
{{ fet("up%d" % i, "bottom[%d]" % i, "up_b[%d]" % i, "vrefp", p, up_w) }}
{{ fet("down%d" % i, "bottom[%d]" % i, "down[%d]" % i, "vss", n, down_w) }}
{% endif %}
{% for index in range(c.weight) %}
XC{{ i }}_{{ index }} top bottom[{{ i }}] sky130_fd_pr__{{ unit.model }} w={{ "%.4g" % unit.w }} l={{ "%.4g" % unit.l }}
{% endfor %}
{% endfor %}

* terminating unit: samples vin with the binary units, then sits at vss
{{ fet("input_n_terminator", "terminator", "hold", "vin", n, [minimum_w, switch.input_unit_w] | max) }}
{{ fet("input_p_terminator", "terminator", "hold_b", "vin", p, [minimum_w, switch.input_unit_w] | max) }}
{{ fet("down_terminator", "terminator", "enable", "vss", n, [minimum_w, switch.down_unit_w] | max) }}
XCterminator top terminator sky130_fd_pr__{{ unit.model }} w={{ "%.4g" % unit.w }} l={{ "%.4g" % unit.l }}
.ends
