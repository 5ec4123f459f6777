* wedge-ibis quick bench, transistor pad {{ cell }}, column {{ column }}, driver {{ state }}
{{ preamble }}
{{ limits }}

* supplies and static levels
{{ supplies }}

* sweep fixture, and the verification load behind an open switch until the edges
vfixture fixture 0 dc 0 ac 1
rfixture fixture pad {{ r_short }}
rswitch pad load_in {{ r_open }}
{{ load }}
vdata data 0 dc 0 pulse(0 {{ core }} {{ first_edge }} {{ edge }} {{ edge }} {{ width }} {{ period }})
venable enable 0 dc {{ enable_off }}
{{ dut }}
{% if nodesets %}* nodesets from the column's operating point with the driver {{ state }}
{{ nodesets }}{% endif %}

{% if grid -%}
{{ grid }}

{% endif -%}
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

{% if state == "off" -%}
* driver off
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata off_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata off_up.txt -i(vfixture)

* capacitance over the swing, driver off: a triangle from 0 V to VDD and back, whose rise less its
* fall is twice the capacitive charge. The data pulse holds 0 V with no corner inside the ramp,
* because its breakpoints gave the GPIO four times the time points. Trapezoidal integration, whose
* currents summed by the trapezoid rule over its own time points give the charge exactly. It runs
* after the sweeps, because on the IHP pad a DC sweep after a transient was 150 uA off.
alter @vdata[pulse] = [ 0 0 {{ first_edge }} {{ edge }} {{ edge }} 1 2 ]
option method=trap
alter @vfixture[pwl] = [ 0 0 {{ ramp_turn }} {{ pad_supply }} {{ ramp_stop }} 0 ]
tran {{ ramp_step }} {{ ramp_stop }} 0 {{ ramp_step }}
let pad_current = -i(vfixture)
wrdata {{ ramp_file }} v(pad) pad_current
{% elif state == "low" -%}
* driver low
alter venable dc={{ enable_on }}
alter vdata dc=0
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata low_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata low_up.txt -i(vfixture)
{% if edges %}
* a rising and a falling edge into the verification load
alter vdata dc=0
alter @vdata[pulse] = [ 0 {{ core }} {{ first_edge }} {{ edge }} {{ edge }} {{ width }} {{ period }} ]
alter rfixture = {{ r_open }}
alter rswitch = {{ r_short }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata edges.txt v(pad)
{% endif -%}
{% else -%}
* driver high; ngspice's transient operating-point fallback takes a pulse at its initial value,
* so the data pulse starts at its DC level
alter venable dc={{ enable_on }}
alter vdata dc={{ core }}
alter @vdata[pulse] = [ {{ core }} {{ core }} {{ first_edge }} {{ edge }} {{ edge }} {{ width }} {{ period }} ]
dc vfixture {{ sweep_turn }} {{ sweep_start }} -{{ sweep_step }}
wrdata high_down.txt -i(vfixture)
dc vfixture {{ sweep_next }} {{ sweep_stop }} {{ sweep_step }}
wrdata high_up.txt -i(vfixture)
{% endif -%}
.endc
.end
