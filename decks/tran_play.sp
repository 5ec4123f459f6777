* wedge-ibis tran bench, playback of {{ subckt }}
.include "{{ playback }}"

vsupply_vdd vdd 0 dc {{ pad_supply }}
{% for source in sources -%}
v{{ source.node }} {{ source.node }} 0 dc 0 {{ source.pwl }}
{% endfor -%}

* one playback on each verification load
{% for load in loads -%}
xplay_{{ load.name }} {{ load.node }} vdd 0 {{ ports }} {{ subckt }}
{{ load.lines }}
{% endfor %}
{% if grid -%}
{{ grid }}

{% endif -%}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
option method=gear
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata loads.txt{% for load in loads %} {{ load.probes }}{% endfor %}
.endc
.end
