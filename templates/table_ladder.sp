Imtide table-driven ladder {{title}}
* Aggressor {{cell}} from its dc_current tables: each block is a B source
* with the bilinear current of its table and its Miller capacitance from input
* to output. R_d holds the victim's near end at its quiet rail and C_f loads
* both far ends. No transistor model is read.
.param {{params}}
vagg_in agg_in 0 pwl(0 {{input_from}} {{input_start}} {{input_from}} {{input_end}} {{input_to}})

* aggressor driver
{{driver}}

* victim held at its quiet rail
vrail rail 0 {{rail}}
rd v0 rail {rd}

* coupled ladder
{{ladder}}

* far ends
cfa a{{segments}} 0 {cf}
cfv v{{segments}} 0 {cf}

* operating point of the input's first rail
{{nodeset}}
