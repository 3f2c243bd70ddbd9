# AOI22xp33 timed from A1 with A2 high and both B inputs low; its A1 -> Y arcs print several
# report_dcalc blocks of one edge pair, and the first is not the one the path takes
name = "path_R_aoi22_a1"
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
cell = "AOI22xp33_ASAP7_75t_R"
input = "A1"
output = "Y"
side = { A2 = 1, B1 = 0, B2 = 0 }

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
