# B low holds Y high, so A does not reach Y
name = "nand2_side_low"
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
input = "A"
output = "Y"
side = { B = 0 }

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
