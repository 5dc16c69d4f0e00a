* match_pair: {{ pairs }} pairs of {{ model }}, W = {{ w }} um, L = {{ l }} um, {{ current }} uA each at Vds = {{ drain }} V
.option seed={{ seed }}
{{ models }}
.temp {{ temperature }}

* An amplifier on each gate holds the drain at the drain voltage while the current source feeds it.
Vdrain drain 0 dc {{ drain }}
{% for index in range(pairs) %}
{% for side in ("a", "b") %}
{% if channel == "n" %}
I{{ side }}{{ index }} 0 d{{ side }}{{ index }} dc {{ current }}u
{% else %}
I{{ side }}{{ index }} d{{ side }}{{ index }} 0 dc {{ current }}u
{% endif %}
E{{ side }}{{ index }} g{{ side }}{{ index }} 0 d{{ side }}{{ index }} drain {{ gain }}
X{{ side }}{{ index }} d{{ side }}{{ index }} g{{ side }}{{ index }} 0 0 sky130_fd_pr__{{ model }} w={{ w }} l={{ l }}
{% endfor %}
{% endfor %}

.control
save all
{% for vector in thresholds %}
save {{ vector }}
{% endfor %}
op
set filetype=ascii
write pairs.raw
quit
.endc
.end
