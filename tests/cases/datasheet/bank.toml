# datasheet test bank configuration
include = "signoff/bank.limits.toml"

[[bench]]
name = "bank"
command = "python3 -m menflat.bank"
cell = "bank"
