* One picofarad load for rc_include.sp
.subckt load_cap node
C1 node 0 1p
.ends
