* Small kit netlist for the cell reader and the netlist conversion

.subckt PM_TESTx1_ASAP7_75t_R%A vss 1 2
r1 1 2 10.0
c1 2 vss 0.01f
.ends

.subckt UNUSEDx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends

.subckt PM_TESTx1_ASAP7_75t_R%Y vss 1 2
x_leaf vss 1 2 LEAF_TESTx1%Z
.ends

.subckt LEAF_TESTx1%Z vss 1 2
r1 1 2 5.0
.ends

.subckt TESTx1_ASAP7_75t_R VSS VDD A
+ Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08
* comment between a card and its continuation, W=1e-08
+ W=8.1e-08 nfin=3 $X=0.071
m1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_A vss A N_M0_g PM_TESTx1_ASAP7_75t_R%A m=1
x_PM_Y vss Y N_M0_d
+ PM_TESTx1_ASAP7_75t_R%Y
r9 N_M1_d Y 1.0 W=2e-08
+ W=3e-08
.ends

.subckt BROKENx1_ASAP7_75t_R VSS VDD A Y
x_missing vss A Y MISSING_SUBCKT
.ends

.subckt NOPINx1_ASAP7_75t_R VSS VDD A Y
r1 A Y 1.0
.ends

.subckt NOMACROx1_ASAP7_75t_R VSS VDD A Y
r1 A Y 1.0
.ends
