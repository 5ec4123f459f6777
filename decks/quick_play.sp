* wedge-ibis quick bench, playback of {{ subckt }}
.include "{{ playback }}"

vsupply_vdd vdd 0 dc {{ pad_supply }}
vku ku 0 dc 0
vkd kd 0 dc 0
vpad pad 0 dc 0 ac 1
xplay pad vdd 0 ku kd {{ subckt }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* driver off
dc vpad {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata off.txt -i(vpad)

* driver low
alter vkd dc=1
dc vpad {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata low.txt -i(vpad)

* driver high
alter vkd dc=0
alter vku dc=1
dc vpad {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata high.txt -i(vpad)

* capacitance over the swing, driver off
alter vku dc=0
{% for bias in biases -%}
alter vpad dc={{ bias.volts }}
ac lin 1 {{ frequency }} {{ frequency }}
let cpad_{{ bias.index }} = -imag(i(vpad))/(2*pi*{{ frequency }})
print cpad_{{ bias.index }}
{% endfor -%}
.endc
.end
