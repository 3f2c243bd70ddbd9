# FAx1 timed from A to CON; SN is not on the path and drives a copy of n2 into an INVx1
name = "path_R_fax1_con"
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
output = "CON"
side = { B = 1, CI = 0 }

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
group = "m1"
length_um = 0.162

[[wire]]
net = "n2"
group = "m1"
length_um = 0.162

[[wire]]
net = "n3"
group = "m1"
length_um = 0.162

[[spare]]
instance = "s2"
output = "SN"
net = "s2_SN"
receiver = "s2_SN_load"
group = "m1"
length_um = 0.162
