* {{ device }} over the characterised sizes, {{ section }} at {{ temperature }} C
* Rendered by tool/passives.py from tool/passives.spice.j2.

.lib {{ library }} {{ section }}
.temp {{ temperature }}
{% if device == "rppd" %}

* ONE RESISTOR PER WIDTH AND LENGTH, {{ bias }} V ACROSS
{% for instance in instances %}
V{{ instance.name }} {{ instance.name }} 0 {{ bias }}
X{{ instance.name }} {{ instance.name }} 0 0 rppd w={{ instance.w }}u l={{ instance.l }}u b=0
{% endfor %}
{% else %}

* ONE CAPACITOR PER SIZE, DRIVEN AT {{ frequency }} HZ
{% for instance in instances %}
V{{ instance.name }} {{ instance.name }} 0 dc 0 ac 1
X{{ instance.name }} {{ instance.name }} 0 cap_cmim w={{ instance.w }}u l={{ instance.l }}u
{% endfor %}
{% endif %}

.control
{% for module in osdi %}
pre_osdi {{ module }}
{% endfor %}
set num_threads=1
{% if device == "rppd" %}
op
{% else %}
ac lin 1 {{ frequency }} {{ frequency }}
{% endif %}
write {{ device }}.raw
.endc
.end
