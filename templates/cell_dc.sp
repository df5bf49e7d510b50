Imtide cell output current {{title}}
* The cell's output is forced by vforce while its input sits at a DC level.
* The current through vforce gives the driving and holding resistances.
.include "{{model_file}}"
{{netlists}}
.temp {{temperature}}
.param {{params}}
vdd vdd 0 {{vdd}}
vin in 0 {vin}
{{cell}}
vforce out 0 {vforce}

* operating point from the logic state
{{nodeset}}
