rc deck with an element that ngspice does not know
V1 in 0 PULSE(0 1 10p 1p 1p 10n 20n)
R1 in out 1k
C1 out 0 1p
Z1 out 0 1k
