* wedge-ibis operating points of {{ cell }}, column {{ column }}, for the nodesets of its decks
{{ preamble }}
{{ limits }}

* supplies and static levels
{{ supplies }}

* pad held at 0 V
vfixture fixture 0 dc 0
rfixture fixture pad {{ r_short }}
vdata data 0 dc 0 pulse(0 0 1 1e-10 1e-10 1 2)
venable enable 0 dc {{ enable_off }}
{{ dut }}

.control
set num_threads=1
set filetype=ascii

* driver off
op
write op_off.raw

* driver low, then high; the data pulse starts at its DC level, because ngspice's transient
* operating-point fallback takes a pulse at its initial value
alter venable dc={{ enable_on }}
op
write op_low.raw
alter vdata dc={{ core }}
alter @vdata[pulse] = [ {{ core }} {{ core }} 1 1e-10 1e-10 1 2 ]
op
write op_high.raw
.endc
.end
