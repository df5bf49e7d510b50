coupled inductor pair for the runner tests
* A coupling coefficient above 1 makes the inductance matrix non-passive,
* so ngspice stops the transient with "Timestep too small".
.param coupling={{coupling}}
V1 in 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 in a 50
L1 a b 1n
R2 b 0 50
L2 c d 1n
R3 c 0 50
R4 d 0 50
C1 b 0 10f
C2 d 0 10f
K1 L1 L2 {coupling}
