{#- Rendered by tool/netlist.py from the sizing. -#}
* Bench copies of one piece of M1, M2 and M3, generated from {{ source }}
* The compression bench drives them from the block's nodes and reads VDSAT from them.
{%- for name in ("M1", "M2", "M3") %}
{%- set dev = devices[name] %}
.subckt {{ name | lower }}_copy D G S B
XM D G S B {{ dev.model }} w={{ dev.w_um }}u l={{ dev.l_um }}u ng={{ dev.ng }}
.ends
{%- endfor %}
