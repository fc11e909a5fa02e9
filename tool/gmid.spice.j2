* gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, {{ process }} at {{ temperature }} C
* Rendered by tool/gmid.py from tool/gmid.spice.j2.

.lib {{ models }} mos_{{ process }}
.temp {{ temperature }}

* SWEEP SOURCES
VGS gate 0 0
VDS drain 0 0
VSB 0 bulkn 0

* PMOS TERMINALS, MIRRORED
EGP gatep 0 gate 0 -1
EDP drainp 0 drain 0 -1
EBP bulkp 0 bulkn 0 -1

* ONE DEVICE PER LENGTH
{% for length in lengths %}
XN{{ loop.index0 }} drain gate 0 bulkn sg13_lv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}
XP{{ loop.index0 }} drainp gatep 0 bulkp sg13_lv_pmos w={{ width }}u l={{ length }}u ng={{ fingers }}
{% endfor %}

.control
{% for module in osdi %}
pre_osdi {{ module }}
{% endfor %}
set num_threads=1
save {{ saves | join(" ") }}
{% for vsb in vsb_values %}

* VSB = {{ vsb }} V
alter VSB dc = {{ vsb }}
dc VGS {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }} VDS {{ vds_start }} {{ vds_stop }} {{ vds_step }}
write vsb{{ loop.index0 }}.raw
{% endfor %}
.endc
.end
