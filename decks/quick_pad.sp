* wedge-ibis quick bench, transistor pad {{ cell }}, column {{ column }}
{{ preamble }}
{{ limits }}

* supplies and static levels
{{ supplies }}

vpad pad 0 dc 0 ac 1
vdata data 0 dc 0
venable enable 0 dc {{ enable_off }}
{{ dut }}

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

* capacitance over the swing, driver off
alter venable dc={{ enable_off }}
{% for bias in biases -%}
alter vpad dc={{ bias.volts }}
ac lin 1 {{ frequency }} {{ frequency }}
let cpad_{{ bias.index }} = -imag(i(vpad))/(2*pi*{{ frequency }})
print cpad_{{ bias.index }}
{% endfor -%}
.endc
.end
