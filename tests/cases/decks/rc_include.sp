rc step response with an included load for the runner tests
.include {{load}}
V1 in 0 PULSE(0 1 10p 1p 1p 10n 20n)
R1 in out 1k
X1 out load_cap
