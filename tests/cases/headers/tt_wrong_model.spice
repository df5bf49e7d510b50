* tt header with the ss model
.include "$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm"
.temp 25
.param vdd=0.7
