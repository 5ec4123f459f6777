* RC step for the ngspice result cache
.include "{{ header }}"
.include "{{ netlist }}"
vin in 0 pwl(0 0 0.1n 1)
.tran 10p 3n
.control
run
wrdata out.txt v(out)
.endc
.end
