* weights of {{ cell }}: each capacitor's step on the top plate, near vcm
{{ header }}

* Gear integration, because the trapezoidal rule rings on the floating top plate by about 8 uV
* from one time point to the next, which is 0.003 LSB.
.option method=gear

{% for path in netlists %}
.include "{{ path }}"
{% endfor %}

Vvdd vdd 0 {{ vdd }}
Vvss vss 0 0
Vvcm vcm 0 {{ vcm }}

* vin and vrefp come through 50 ohm each, as from an input driver and a reference buffer
Vvrefp reference 0 {{ vdd }}
Rvrefp reference vrefp 50
Vvin source 0 dc 0
Rvin source vin 50
{% if "ibias" in ports %}
Ibias vdd ibias {{ ibias }}
{% endif %}
{% if "clk" in ports %}
* the clock stays low, so the latch stays in reset and the preamplifier loads the top plate as in a conversion
Vclk clk 0 0
{% endif %}
Vsample sample 0 pwl(0 {{ vdd }} {{ sample_fall }} {{ vdd }} {{ sample_fall + edge }} 0)
Vsample_d sample_d 0 pwl(0 {{ vdd }} {{ sample_d_fall }} {{ vdd }} {{ sample_d_fall + edge }} 0)
{% for bit in bits %}
Vbit{{ bit }} bit{{ bit }} 0 pwl(0 0 1 0)
{% endfor %}
Xdut {{ nets | join(" ") }} {{ cell }}

.control
* Keep the top plate alone, since the bench reads nothing else.
save {{ saved }}

* Vectors made before the first analysis live in the constant plot and survive destroy.
let weights_level = vector({{ levels }})
let weights_window = 0
{% for transient in transients %}

* {{ transient.name }}
alter Vvin dc = {{ transient.input }}
{% for bit in bits %}
alter @Vbit{{ bit }}[pwl] = [ {{ transient.drives[bit] }} ]
{% endfor %}
tran {{ step }} {{ transient.stop }}
{% for level in transient.levels %}
let weights_window = (time gt {{ level.start }}) * (time le {{ level.end }})
let weights_level[{{ level.index }}] = mean({{ probe }} * weights_window) / mean(weights_window)
{% endfor %}
destroy all
{% endfor %}

set filetype=ascii
setplot new
let index = vector({{ levels }})
let top_plate = const.weights_level
setscale index
write weights.raw index top_plate
quit
.endc
.end
