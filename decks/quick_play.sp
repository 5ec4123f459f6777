* wedge-ibis quick bench, playback of {{ subckt }}
.include "{{ playback }}"

vsupply_vdd vdd 0 dc {{ pad_supply }}
{% for source in sources -%}
v{{ source.node }} {{ source.node }} 0 dc 0 {{ source.pwl }}
{% endfor -%}
vfixture fixture 0 dc 0 ac 1
rfixture fixture pad {{ r_short }}
rswitch pad load_in {{ r_open }}
{{ load }}
xplay pad vdd 0 {{ ports }} {{ subckt }}

{% if grid -%}
{{ grid }}

{% endif -%}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* driver off
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata off_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata off_up.txt -i(vfixture)

* driver low
alter vkd dc=1
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata low_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata low_up.txt -i(vfixture)

* driver high
alter vkd dc=0
alter vku dc=1
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata high_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata high_up.txt -i(vfixture)

* capacitance over the swing, driver off
alter vku dc=0
{% for bias in biases -%}
alter vfixture dc={{ bias.volts }}
ac lin 1 {{ frequency }} {{ frequency }}
let cpad_{{ bias.index }} = -imag(i(vfixture))/(2*pi*{{ frequency }})
print cpad_{{ bias.index }}
{% endfor %}
{% if edges -%}
* the same edges into the verification load, Ku and Kd from the waveforms
alter rfixture = {{ r_open }}
alter rswitch = {{ r_short }}
option method=gear
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata edges.txt v(pad)
{% endif -%}
.endc
.end
