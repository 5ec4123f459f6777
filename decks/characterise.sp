* wedge-ibis characterisation of {{ cell }}, column {{ column }}
{{ preamble }}
{{ limits }}

* supplies and static levels
{{ supplies }}

* pad fixture: a short for the sweeps and C_comp, 50 ohm to ground or pad supply for the ramps
vfixture fixture 0 dc 0 ac 1
rfixture fixture pad {{ r_short }}
vdata data 0 dc 0 pulse(0 {{ core }} {{ edge_at }} {{ edge }} {{ edge }} 1 2)
venable enable 0 dc {{ enable_off }}
{{ dut }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* C_comp with the driver off
{% for bias in biases -%}
alter vfixture dc={{ bias.volts }}
ac lin 1 {{ frequency }} {{ frequency }}
let ccomp_{{ bias.name }} = -imag(i(vfixture))/(2*pi*{{ frequency }})
print ccomp_{{ bias.name }}
{% for sense in senses -%}
let cs_{{ bias.name }}_{{ sense.index }} = imag(i({{ sense.vector }}))/(2*pi*{{ frequency }})
print cs_{{ bias.name }}_{{ sense.index }}
{% endfor -%}
{% endfor %}
* The kit's dantenna diodes jump at -3 n Vt (see the kit layer). Zero transit time changes
* no DC value, and lets ngspice's transient operating-point fallback through; AC runs first.
{{ transient_setup }}
* Gear integration: trapezoidal rings on the pad's stiff nodes
option method=gear

* driver off
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata off_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata off_up.txt -i(vfixture)

* driver low
alter venable dc={{ enable_on }}
alter vdata dc=0
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata low_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata low_up.txt -i(vfixture)

* driver high
alter vdata dc={{ core }}
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata high_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata high_up.txt -i(vfixture)

* waveforms into the fixture, 50 ohm to ground and to the pad supply
alter venable dc={{ enable_on }}
alter rfixture = {{ r_fixture }}
alter @vdata[pulse] = [ 0 {{ core }} {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]
alter vfixture dc=0
tran {{ tran_step }} {{ tran_stop }}
wrdata rise_low.txt v(pad)
alter vfixture dc={{ pad_supply }}
tran {{ tran_step }} {{ tran_stop }}
wrdata rise_high.txt v(pad)
alter @vdata[pulse] = [ {{ core }} 0 {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]
tran {{ tran_step }} {{ tran_stop }}
wrdata fall_high.txt v(pad)
alter vfixture dc=0
tran {{ tran_step }} {{ tran_stop }}
wrdata fall_low.txt v(pad)
.endc
.end
