Imtide pin capacitance {{title}}
* The pin is driven by an ideal ramp up and back down. The charge that vpin
* delivers over each edge, divided by the swing, is the pin capacitance.
.include "{{model_file}}"
{{netlists}}
.temp {{temperature}}
vdd vdd 0 {{vdd}}
vpin in 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
{{cell}}

* operating point from the logic state
{{nodeset}}
