# FAx1 SL CI->SN between inverters over 90.6 um of metal 1; CON drives a copy of n2
name = "sn_SL_ci_m1_90p6"
flavour = "SL"
seed = 0
output_load_ff = 0.72

[[stage]]
instance = "s1"
cell = "INVx1_ASAP7_75t_SL"
input = "A"
output = "Y"
side = {}

[[stage]]
instance = "s2"
cell = "FAx1_ASAP7_75t_SL"
input = "CI"
output = "SN"
side = { A = 1, B = 0 }

[[stage]]
instance = "s3"
cell = "INVx1_ASAP7_75t_SL"
input = "A"
output = "Y"
side = {}

[[stage]]
instance = "s4"
cell = "INVx1_ASAP7_75t_SL"
input = "A"
output = "Y"
side = {}

[[wire]]
net = "n1"
group = "m1"
length_um = 90.6

[[wire]]
net = "n2"
group = "m1"
length_um = 90.6

[[wire]]
net = "n3"
group = "m1"
length_um = 90.6

[[spare]]
instance = "s2"
output = "CON"
net = "s2_CON"
receiver = "s2_CON_load"
group = "m1"
length_um = 90.6
