* wedge-ibis tran bench, transistor pad {{ cell }}, column {{ column }}
{{ preamble }}
{{ limits }}

* supplies and static levels
{{ supplies }}

vdata data 0 dc 0 pulse(0 {{ core }} {{ first_edge }} {{ edge }} {{ edge }} {{ width }} {{ period }})
venable enable 0 dc {{ enable_on }}

* one pad on each verification load
{% for load in loads -%}
{{ load.dut }}
{% if load.nodesets %}* nodesets from the column's operating point with the driver off
{{ load.nodesets }}{% endif %}{{ load.lines }}
{% endfor %}
{% if grid -%}
{{ grid }}

{% endif -%}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
{{ transient_setup }}
* Gear integration: trapezoidal rings on the pad's stiff nodes
option method=gear
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata loads.txt{% for load in loads %} {{ load.probes }}{% endfor %}
{% if gates -%}
wrdata gates.txt{% for load in loads %} {{ load.gates }}{% endfor %}
{% endif -%}
.endc
.end
