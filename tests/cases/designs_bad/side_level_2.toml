# a side input is held at 0 or 1 only
name = "side_level_2"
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
side = { B = 2 }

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
