* wedge-ibis characterisation of {{ cell }}, column {{ column }}: one edge into each fixture
{{ preamble }}
{{ limits }}

* supplies and static levels
{{ supplies }}

* pad fixture: a resistor to a share of the pad supply
vfixture fixture 0 dc 0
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

* The kit's dantenna diodes jump at -3 n Vt (see the kit layer). Zero transit time changes
* no DC value, and lets ngspice's transient operating-point fallback through.
{{ transient_setup }}
* Gear integration: trapezoidal rings on the pad's stiff nodes
option method=gear

* the edge into each fixture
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
