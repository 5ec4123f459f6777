* wedge-ibis characterisation of {{ cell }}, column {{ column }}
{{ preamble }}
{{ limits }}

* supplies and static levels
{{ supplies }}

* pad fixture: a short for the sweeps and C_comp, a resistor to a share of the pad supply for the waveforms
vfixture fixture 0 dc 0 ac 1
rfixture fixture pad {{ r_short }}
{% if fixture_c -%}
cfixture pad 0 {{ fixture_c_idle }}
{% endif -%}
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
* C_comp with the driver low and high, for the report; the data pulse starts at its DC level,
* because ngspice's transient operating-point fallback takes a pulse at its initial value
alter venable dc={{ enable_on }}
{% for state in driven -%}
alter vdata dc={{ state.data }}
alter @vdata[pulse] = [ {{ state.data }} {{ state.data }} {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]
{% for bias in biases -%}
alter vfixture dc={{ bias.volts }}
ac lin 1 {{ frequency }} {{ frequency }}
let ccomp_{{ state.name }}_{{ bias.name }} = -imag(i(vfixture))/(2*pi*{{ frequency }})
print ccomp_{{ state.name }}_{{ bias.name }}
{% endfor -%}
{% endfor %}
alter venable dc={{ enable_off }}
alter vdata dc=0
alter @vdata[pulse] = [ 0 0 {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]
alter vfixture dc=0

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

* driver high, the data pulse starting at its DC level
alter vdata dc={{ core }}
alter @vdata[pulse] = [ {{ core }} {{ core }} {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata high_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata high_up.txt -i(vfixture)

* waveforms into each fixture, rising and then falling
alter venable dc={{ enable_on }}
{% for wave in waves -%}
alter @vdata[pulse] = [ {{ wave.from }} {{ wave.to }} {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]
alter vdata dc={{ wave.from }}
alter rfixture = {{ wave.r }}
alter vfixture dc={{ wave.volts }}
{% if fixture_c -%}
alter cfixture c={{ wave.c }}
{% endif -%}
tran {{ tran_step }} {{ tran_stop }}
wrdata {{ wave.file }} v(pad)
{% endfor -%}
.endc
.end
