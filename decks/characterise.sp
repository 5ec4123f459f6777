* wedge-ibis characterisation of {{ cell }}, column {{ column }}: {{ part }}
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
{% if nodesets %}* nodesets from the column's operating point with the driver off, so that no analysis falls
* back to ngspice's transient operating point
{{ nodesets }}{% endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

{% if split_biases -%}
* driver-off AC of the sensed copy, for the rail split of the instances that are no structure,
* and at {{ rc_frequency }} Hz for the series resistance of each part, in one sweep of three
* points so that each bias pays one operating point; the admittances are taken against v(pad),
* which the fixture's own resistor turns by a little
{% for bias in split_biases -%}
alter vfixture dc={{ bias.volts }}
ac lin 3 {{ frequency }} {{ rc_frequency }}
let ccomp_{{ bias.name }} = -imag(i(vfixture)[0])/(2*pi*{{ frequency }})
print ccomp_{{ bias.name }}
{% for sense in senses -%}
let cs_{{ bias.name }}_{{ sense.index }} = imag(i({{ sense.vector }})[0])/(2*pi*{{ frequency }})
print cs_{{ bias.name }}_{{ sense.index }}
let gl_{{ bias.name }}_{{ sense.index }} = real(i({{ sense.vector }})[0]/v(pad)[0])
print gl_{{ bias.name }}_{{ sense.index }}
let gs_{{ bias.name }}_{{ sense.index }} = real(i({{ sense.vector }})[2]/v(pad)[2])
print gs_{{ bias.name }}_{{ sense.index }}
let bs_{{ bias.name }}_{{ sense.index }} = imag(i({{ sense.vector }})[2]/v(pad)[2])
print bs_{{ bias.name }}_{{ sense.index }}
{% endfor -%}
{% endfor -%}
alter vfixture dc=0

{% endif -%}
{% if state -%}
* driver {{ state.name }}; ngspice's transient operating-point fallback takes a pulse at its
* initial value, so the data pulse starts at its DC level
alter venable dc={{ enable_on }}
alter vdata dc={{ state.data }}
alter @vdata[pulse] = [ {{ state.data }} {{ state.data }} {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]

* C_comp with the driver {{ state.name }}, for the report
{% for bias in driven_biases -%}
alter vfixture dc={{ bias.volts }}
ac lin 1 {{ frequency }} {{ frequency }}
let ccomp_{{ state.name }}_{{ bias.name }} = -imag(i(vfixture))/(2*pi*{{ frequency }})
print ccomp_{{ state.name }}_{{ bias.name }}
{% endfor -%}
alter vfixture dc=0

{% endif -%}
* The kit's dantenna diodes jump at -3 n Vt (see the kit layer). Zero transit time changes
* no DC value, and lets ngspice's transient operating-point fallback through; AC runs first.
{{ transient_setup }}
* Gear integration: trapezoidal rings on the pad's stiff nodes
option method=gear

{% if sweep -%}
* DC sweep, driver {{ sweep }}
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata {{ sweep }}_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata {{ sweep }}_up.txt -i(vfixture)
{% endif -%}
{% if ccomp -%}
* C_comp with the driver off: a triangle from 0 V to VDD and back, whose rise less its fall is
* twice the capacitive charge, with the DC current cancelled. The data input holds still, and
* trapezoidal integration is used because its currents summed by the trapezoid rule over its own
* time points give each charge exactly. It follows the sweep, because on the IHP pad a DC sweep
* after a transient was 150 uA off.
alter @vdata[pulse] = [ 0 0 {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]
option method=trap
alter @vfixture[pwl] = [ 0 0 {{ ramp_turn }} {{ pad_supply }} {{ ramp_stop }} 0 ]
tran {{ ramp_step }} {{ ramp_stop }} 0 {{ ramp_step }}
let pad_current = -i(vfixture)
wrdata {{ ramp_file }} v(pad) pad_current{% for sense in senses %} i({{ sense.vector }}){% endfor %}

* the same triangle at half the rate, which must move C_comp by under {{ rate_limit }} %
alter @vfixture[pwl] = [ 0 0 {{ half_turn }} {{ pad_supply }} {{ half_stop }} 0 ]
tran {{ half_step }} {{ half_stop }} 0 {{ half_step }}
let pad_current = -i(vfixture)
wrdata {{ half_file }} v(pad) pad_current

{% endif -%}
{% if waves -%}
* waveforms of one edge into each fixture
{% if tran_trtol -%}
option trtol={{ tran_trtol }}
{% endif -%}
alter venable dc={{ enable_on }}
{% for wave in waves -%}
alter @vdata[pulse] = [ {{ wave.from }} {{ wave.to }} {{ edge_at }} {{ edge }} {{ edge }} 1 2 ]
alter vdata dc={{ wave.from }}
alter rfixture = {{ wave.r }}
alter vfixture dc={{ wave.volts }}
{% if fixture_c -%}
alter cfixture c={{ wave.c }}
{% endif -%}
tran {{ tran_step }} {{ tran_stop }}{% if tran_max_step %} 0 {{ tran_max_step }}{% endif %}
wrdata {{ wave.file }} v(pad)
{% endfor -%}
{% endif -%}
.endc
.end
