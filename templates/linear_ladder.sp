Imtide linear ladder {{title}}
* The analytical model's own circuit: a saturated ramp through R_th drives the
* aggressor, R_d holds the victim, and C_f loads both far ends.
.param {{params}}
vsource source 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {{swing}})
rth source a0 {rth}
rd v0 0 {rd}

* coupled ladder
{{ladder}}

* far ends
cfa a{{segments}} 0 {cf}
cfv v{{segments}} 0 {cf}
