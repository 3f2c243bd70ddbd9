* cell calling a parasitic subcircuit that is not in the file
.subckt PM_INVx1_ASAP7_75t_R%A vss 3 1
r1 1 3 10.3626
c1 1 vss 0.00931856f
.ends

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d N_M0_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A
x_PM_INVx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d PM_INVx1_ASAP7_75t_R%Y
.ends
