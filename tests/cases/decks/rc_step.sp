rc step response for the runner tests
.param rval={{resistance}}
.param cval={{capacitance}}
V1 in 0 PULSE(0 1 10p 1p 1p 10n 20n)
R1 in out {rval}
C1 out 0 {cval}
