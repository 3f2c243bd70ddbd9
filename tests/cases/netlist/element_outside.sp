* parasitic subcircuit that lost its .subckt line
c1 1 vss 0.00931856f
r1 1 3 10.3626
.ends

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y N_M0_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A
.ends
