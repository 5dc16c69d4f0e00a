* match_capacitor: {{ pairs }} pairs of {{ model }} units, W = {{ w }} um, L = {{ l }} um
.option seed={{ seed }}
{{ models }}
.temp {{ temperature }}

* Each unit sees 1 V of AC, and a zero-volt source in series reads its current.
Vdrive drive 0 dc 0 ac 1
{% for index in range(pairs) %}
{% for side in ("a", "b") %}
X{{ side }}{{ index }} drive t{{ side }}{{ index }} sky130_fd_pr__{{ model }} w={{ w }} l={{ l }}
V{{ side }}{{ index }} t{{ side }}{{ index }} 0 dc 0
{% endfor %}
{% endfor %}

.control
ac lin 1 {{ frequency }} {{ frequency }}
set filetype=ascii
write units.raw
quit
.endc
.end
