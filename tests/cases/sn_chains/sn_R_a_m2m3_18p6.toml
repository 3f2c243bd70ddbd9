# FAx1 R A->SN between inverters over 18.6 um of metals 2-3; CON drives a copy of n2
name = "sn_R_a_m2m3_18p6"
flavour = "R"
seed = 0
output_load_ff = 0.72

[[stage]]
instance = "s1"
cell = "INVx1_ASAP7_75t_R"
input = "A"
output = "Y"
side = {}

[[stage]]
instance = "s2"
cell = "FAx1_ASAP7_75t_R"
input = "A"
output = "SN"
side = { B = 0, CI = 1 }

[[stage]]
instance = "s3"
cell = "INVx1_ASAP7_75t_R"
input = "A"
output = "Y"
side = {}

[[stage]]
instance = "s4"
cell = "INVx1_ASAP7_75t_R"
input = "A"
output = "Y"
side = {}

[[wire]]
net = "n1"
group = "m2m3"
length_um = 18.6

[[wire]]
net = "n2"
group = "m2m3"
length_um = 18.6

[[wire]]
net = "n3"
group = "m2m3"
length_um = 18.6

[[spare]]
instance = "s2"
output = "CON"
net = "s2_CON"
receiver = "s2_CON_load"
group = "m2m3"
length_um = 18.6
