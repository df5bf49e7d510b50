* tt header with the ss temperature
.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.temp 100
.param vdd=0.7
