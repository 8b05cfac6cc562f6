# datasheet test configuration
include = "signoff/menflat.limits.toml"

[[cell]]
name = "bank"
layout = "build/layout/bank.gds"

[[bench]]
name = "tuning"
command = "python3 -m menflat.tuning"
cell = ["vco", "bank"]

[[bench]]
name = "loop"
command = "python3 -m menflat.loop"
cell = ["vco", "bank", "cp"]

[[bench]]
name = "pump"
command = "python3 -m menflat.pump"
cell = ["cp"]

[[bench]]
name = "model"
command = "python3 -m menflat.model"
cell = ["vco", "bank", "cp"]

[[bench]]
name = "logic"
command = "python3 -m menflat.logic"
no_corners = "no analog corner"
