# FAx1 L CI->SN between inverters over 90.6 um of metals 2-3; CON drives a copy of n2
name = "sn_L_ci_m2m3_90p6"
flavour = "L"
seed = 0
output_load_ff = 0.72

[[stage]]
instance = "s1"
cell = "INVx1_ASAP7_75t_L"
input = "A"
output = "Y"
side = {}

[[stage]]
instance = "s2"
cell = "FAx1_ASAP7_75t_L"
input = "CI"
output = "SN"
side = { A = 1, B = 0 }

[[stage]]
instance = "s3"
cell = "INVx1_ASAP7_75t_L"
input = "A"
output = "Y"
side = {}

[[stage]]
instance = "s4"
cell = "INVx1_ASAP7_75t_L"
input = "A"
output = "Y"
side = {}

[[wire]]
net = "n1"
group = "m2m3"
length_um = 90.6

[[wire]]
net = "n2"
group = "m2m3"
length_um = 90.6

[[wire]]
net = "n3"
group = "m2m3"
length_um = 90.6

[[spare]]
instance = "s2"
output = "CON"
net = "s2_CON"
receiver = "s2_CON_load"
group = "m2m3"
length_um = 90.6
