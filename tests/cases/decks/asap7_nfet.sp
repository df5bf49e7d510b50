asap7 n-device with a drain resistor for the runner tests
.include {{models}}
.param vgate={{vgate}}
VDD supply 0 0.7
RD supply d 1k
VG g 0 {vgate}
N1 d g 0 0 nmos_rvt L=2e-08 nfin=3
