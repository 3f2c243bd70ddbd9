# the name's string never closes
name = "path_garbled
flavour = "R"
seed = 0
output_load_ff = 0.72

[[stage
instance = "s1"
