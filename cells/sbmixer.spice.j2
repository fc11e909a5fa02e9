{#- Rendered by tool/netlist.py from the sizing; one line for each repeated instance. -#}
{%- macro mos(name, d, g, s, b) -%}
{%- set dev = devices[name] -%}
{%- for index in range(dev.count) %}
X{{ name }}{{ "_%d" % index if dev.count > 1 else "" }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w_um }}u l={{ dev.l_um }}u ng={{ dev.ng }}
{%- endfor %}
{%- endmacro -%}
{%- macro res(name, a, b) -%}
{%- set dev = devices[name] %}
X{{ name }} {{ a }} {{ b }} VSS rppd w={{ dev.w_um }}u l={{ dev.l_um }}u b=0
{%- endmacro -%}
{%- macro cap(name, top, bottom) -%}
{%- set dev = devices[name] %}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ dev.w_um }}u l={{ dev.l_um }}u
{%- endmacro -%}
* sbmixer: single-balanced active mixer, generated from {{ source }}
.subckt sbmixer VDD VSS RF LOP LON IFP IFN D0 D1 D2 D3 D4

* TRANSCONDUCTOR
{{- cap("CRF", "RF", "G1") }}
{{- res("RB1", "BM", "G1") }}
{{- mos("M1", "T", "G1", "VSS", "VSS") }}

* SWITCHING PAIR
{{- cap("CLOP", "LOP", "GP") }}
{{- cap("CLON", "LON", "GN") }}
{{- res("RLOP", "VLO", "GP") }}
{{- res("RLON", "VLO", "GN") }}
{{- mos("M2", "DP", "GP", "T", "VSS") }}
{{- mos("M3", "DN", "GN", "T", "VSS") }}

* LOADS AND IF POLES
{{- res("RLP", "VDD", "DP") }}
{{- res("RLN", "VDD", "DN") }}
{{- cap("CIF", "DP", "DN") }}
{{- res("R2P", "DP", "IFP") }}
{{- res("R2N", "DN", "IFN") }}
{{- cap("C2P", "IFP", "VSS") }}
{{- cap("C2N", "IFN", "VSS") }}

* CONSTANT-GM REFERENCE
{{- mos("MN1", "NB", "NB", "VSS", "VSS") }}
{{- mos("MN2", "PB", "NB", "SR", "VSS") }}
{{- res("RS", "SR", "VSS") }}
{{- mos("MP1", "NB", "PB", "VDD", "VDD") }}
{{- mos("MP2", "PB", "PB", "VDD", "VDD") }}

* START-UP
{{- mos("MSU1", "X", "VSS", "VDD", "VDD") }}
{{- mos("MSU2", "X", "NB", "VSS", "VSS") }}
{{- mos("MSU3", "PB", "X", "VSS", "VSS") }}

* M1 BIAS
{{- mos("MP3", "BM", "PB", "VDD", "VDD") }}
{{- mos("MB", "BM", "BM", "VSS", "VSS") }}

* LO REPLICA
{{- mos("MP4", "VLO", "PB", "VDD", "VDD") }}
{{- mos("MR", "VLO", "VLO", "TR", "VSS") }}
{{- res("RT", "TR", "VSS") }}

* TRIM DAC BIAS
{{- mos("MP5", "DB", "PB", "VDD", "VDD") }}
{{- mos("MDB", "DB", "DB", "VSS", "VSS") }}

* TRIM DAC UNIT SINKS AND BIT SWITCHES
{%- for bit in range(4) %}
{{- mos("MD%d" % bit, "S%d" % bit, "DB", "VSS", "VSS") }}
{{- mos("MW%d" % bit, "SUM", "D%d" % bit, "S%d" % bit, "VSS") }}
{%- endfor %}

* TRIM DAC SIGN
* D4 = 1 sinks the summed current from the DP load and lowers V(IFP) - V(IFN).
{{- mos("MSP", "DP", "D4", "SUM", "VSS") }}
{{- mos("MSN", "DN", "D4B", "SUM", "VSS") }}
{{- mos("MIP", "D4B", "D4", "VDD", "VDD") }}
{{- mos("MIN", "D4B", "D4", "VSS", "VSS") }}
.ends sbmixer
