* Made-up cells for the switch-level logic evaluation. Each is a subcircuit
* in the style of the kit netlists; the tests build their Cell records by hand.

* NAND2 whose output pieces are joined inside a PM_ subcircuit. The stack
* node n_mid sits between the two nmos devices.
.subckt PM_MADE_NAND2%Y vss 1 2 3
r1 1 4 2.0 $w=1e-08
r2 4 2 2.0
r3 4 3 2.0
c1 4 vss 0.01f
.ends

.subckt MADE_NAND2 VSS VDD A B Y
M0 N_M0_d N_M0_g n_mid VSS nmos_rvt L=2e-08 nfin=2
M1 n_mid N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=2
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=2
M3 N_M2_d N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=2
r1 A N_M0_g 1.0
r2 A N_M2_g 1.0
r3 B N_M1_g 1.0
r4 B
+ N_M3_g 1.0
x_PM_MADE_NAND2%Y vss Y N_M0_d
+ N_M2_d PM_MADE_NAND2%Y
cc_1 N_M0_d n_mid 0.002f
.ends

* The same NAND2 with the stack devices in the other order
.subckt MADE_NAND2_SWAPPED VSS VDD A B Y
M1 n_mid B VSS VSS nmos_rvt L=2e-08 nfin=2
M0 Y A n_mid VSS nmos_rvt L=2e-08 nfin=2
M2 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M3 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
.ends

* NOR2 with the stack node p_mid between the two pmos devices
.subckt MADE_NOR2 VSS VDD A B Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y B VSS VSS nmos_rvt L=2e-08 nfin=2
M2 p_mid A VDD VDD pmos_rvt L=2e-08 nfin=2
M3 Y B p_mid VDD pmos_rvt L=2e-08 nfin=2
.ends

.subckt MADE_NOR2_SWAPPED VSS VDD A B Y
M3 Y B p_mid VDD pmos_rvt L=2e-08 nfin=2
M2 p_mid A VDD VDD pmos_rvt L=2e-08 nfin=2
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y B VSS VSS nmos_rvt L=2e-08 nfin=2
.ends

* Inverter with a resistor-joined island that only a capacitor touches
.subckt MADE_FLOAT VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
r1 n_island n_stub 2.0
c1 n_island VSS 0.1f
.ends

* Inverter whose output is also tied to VDD by a resistor
.subckt MADE_FIGHT VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M0_d A VDD VDD pmos_rvt L=2e-08 nfin=2
r1 N_M0_d Y 1.0
r2 Y VDD 1.0
.ends

* Inverter with a node between an off nmos to VSS and an off pmos to VDD
.subckt MADE_OPPOSED VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M2 n_between VSS VSS VSS nmos_rvt L=2e-08 nfin=2
M3 n_between VDD VDD VDD pmos_rvt L=2e-08 nfin=2
.ends

* Pull-down on A whose pull-up gate sits on a node that only leakage sets
.subckt MADE_LEAK_GATE VSS VDD A Y
M0 n_cut VSS VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y n_cut VDD VDD pmos_rvt L=2e-08 nfin=2
M2 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
.ends

* Inverter with a model name that is neither nmos nor pmos
.subckt MADE_BAD_MODEL VSS VDD A Y
M0 Y A VSS VSS nfet_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
.ends

* Inverter with a voltage source inside
.subckt MADE_SOURCE VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
v1 Y VSS 0.7
.ends
