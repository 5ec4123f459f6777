* wedge-ibis characterisation of {{ cell }}, column {{ column }}
{{ preamble }}
{{ limits }}

* supplies and static levels
{{ supplies }}

* pad sweeps and C_comp
vpad pad 0 dc 0 ac 1
vdata data 0 dc 0
venable enable 0 dc {{ enable_off }}
{{ dut }}

* ramp fixtures: 50 ohm to ground for the rising edge, to the pad supply for the falling one
vrise_data rise_data 0 pulse(0 {{ core }} {{ edge_at }} {{ edge }} {{ edge }} 1 2)
vfall_data fall_data 0 pulse({{ core }} 0 {{ edge_at }} {{ edge }} {{ edge }} 1 2)
vramp_enable ramp_enable 0 dc {{ enable_on }}
{{ rise_dut }}
{{ fall_dut }}
rrise pad_rise 0 {{ r_fixture }}
rfall pad_fall fixture_top {{ r_fixture }}
vfixture fixture_top 0 dc {{ pad_supply }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* driver off
dc vpad {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata off.txt -i(vpad)

* driver low
alter venable dc={{ enable_on }}
alter vdata dc=0
dc vpad {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata low.txt -i(vpad)

* driver high
alter vdata dc={{ core }}
dc vpad {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata high.txt -i(vpad)

* C_comp with the driver off
alter venable dc={{ enable_off }}
{% for bias in biases -%}
alter vpad dc={{ bias.volts }}
ac lin 1 {{ frequency }} {{ frequency }}
let ccomp_{{ bias.name }} = -imag(i(vpad))/(2*pi*{{ frequency }})
print ccomp_{{ bias.name }}
{% endfor %}
* ramp into the fixtures
* The kit's dantenna and dpantenna models stall ngspice's transient at zero bias
* unless gmin is raised; DC and AC above keep the default.
option gmin={{ tran_gmin }}
tran {{ tran_step }} {{ tran_stop }}
wrdata ramp.txt v(pad_rise) v(pad_fall)
.endc
.end
