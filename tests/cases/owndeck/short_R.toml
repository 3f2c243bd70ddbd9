name = "owndeck_short_R"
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
cell = "NAND2xp33_ASAP7_75t_R"
input = "B"
output = "Y"
side = { A = 1 }

[[stage]]
instance = "s3"
cell = "XOR2xp5_ASAP7_75t_R"
input = "B"
output = "Y"
side = { A = 0 }

[[stage]]
instance = "s4"
cell = "FAx1_ASAP7_75t_R"
input = "A"
output = "CON"
side = { B = 1, CI = 0 }

[[stage]]
instance = "s5"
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
group = "m2m3"
length_um = 0.162

[[wire]]
net = "n3"
group = "m1"
length_um = 0.162

[[wire]]
net = "n4"
group = "m2m3"
length_um = 0.162

[[spare]]
instance = "s4"
output = "SN"
net = "s4_SN"
receiver = "s4_SN_load"
group = "m2m3"
length_um = 0.162
