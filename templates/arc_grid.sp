Imtide cell arc {{title}}
* One input ramps while every other input holds the side state through a
* source of its own, and the output drives a lumped load. The supply's charge
* over the run gives the arc's energy, with no gate charge of a side pin in it.
* The ramp is one straight line written in pieces, so that ngspice steps
* finely through the switching.
.include "{{model_file}}"
{{netlists}}
.temp {{temperature}}
.param tstart={{input_start}} ramp=10p load=1f
vdd vdd 0 {{vdd}}
vin in 0 pwl({{ramp_corners}})
{{sides}}
{{cell}}
cload out 0 {load}

* Supply charge meter. ngspice integrates the supply current into this
* capacitor with the method and steps of every other capacitor, so the load's
* C V in its charge is exact. A trapezoid sum of i(vdd) over the time points
* does not follow that integration where the steps are long, and C V is most
* of the supply's charge at large loads.
fmeter 0 qmeter vdd 1
cmeter qmeter 0 {{meter_capacitance}}
.ic v(qmeter)=0

* operating point from the logic state
{{nodeset}}
