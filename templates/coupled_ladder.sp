Imtide coupled ladder {{title}}
* Aggressor and victim lines of {{segments}} RLC segments each. Segment k is a
* series R and L from node k-1 to node k, with Cg to ground and Cc to the other
* line at node k. Both far ends carry a receiver cell.
.include "{{model_file}}"
{{netlists}}
.temp {{temperature}}
.param {{params}}
vdd vdd 0 {{vdd}}

* aggressor driver and its input ramp
vagg_in agg_in 0 pwl(0 {{input_from}} {{input_start}} {{input_from}} {{input_end}} {{input_to}})
{{aggressor}}

* victim driver held at its quiet rail
{{victim}}

* coupled ladder
{{ladder}}

* receivers
{{receivers}}

* operating point from the logic state
{{nodeset}}
