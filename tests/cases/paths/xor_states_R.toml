# an XOR2xp5 stage in each of its two side states, for the side-input check of the path deck
name = "xor_states_R"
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
cell = "XOR2xp5_ASAP7_75t_R"
input = "B"
output = "Y"
side = { A = 0 }

[[stage]]
instance = "s3"
cell = "XOR2xp5_ASAP7_75t_R"
input = "B"
output = "Y"
side = { A = 1 }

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
