* wedge-ibis tran bench, playback of {{ subckt }}
.include "{{ playback }}"

vsupply_vdd vdd 0 dc {{ pad_supply }}
vku ku 0 dc 0 {{ ku }}
vkd kd 0 dc 0 {{ kd }}

* one playback on each verification load
{% for load in loads -%}
xplay_{{ load.name }} {{ load.node }} vdd 0 ku kd {{ subckt }}
{{ load.lines }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
option method=gear
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata loads.txt{% for load in loads %} v({{ load.node }}){% endfor %}
.endc
.end
