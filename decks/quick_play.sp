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
alter vku dc=0

{% if edges -%}
* the same edges into the verification load, Ku and Kd from the waveforms
alter rfixture = {{ r_open }}
alter rswitch = {{ r_short }}
option method=gear
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata edges.txt v(pad)
{% endif -%}

* capacitance over the swing, driver off: a triangle from 0 V to VDD and back with Ku, Kd and
* the leftover currents held at zero, after the edges, whose patterns they replace; trapezoidal
* integration, as on the transistor side
alter rswitch = {{ r_open }}
alter rfixture = {{ r_short }}
{% for source in sources -%}
alter @v{{ source.node }}[pwl] = [ 0 0 1 0 ]
{% endfor -%}
option method=trap
alter @vfixture[pwl] = [ 0 0 {{ ramp_turn }} {{ pad_supply }} {{ ramp_stop }} 0 ]
tran {{ ramp_step }} {{ ramp_stop }} 0 {{ ramp_step }}
let pad_current = -i(vfixture)
wrdata {{ ramp_file }} v(pad) pad_current
.endc
.end
