Imtide cell arc {{title}}
* One input ramps while the others hold the side state; the output drives a
* lumped load. Delay is taken at the library's delay thresholds and slew
* between its slew thresholds.
.include "{{model_file}}"
{{netlists}}
.temp {{temperature}}
.param {{params}}
vdd vdd 0 {{vdd}}
vin in 0 pwl(0 {from} {{input_start}} {from} {{input_end}} {to})
{{cell}}
cload out 0 {load}

* operating point from the logic state
{{nodeset}}
