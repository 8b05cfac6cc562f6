# datasheet test bank limits
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"

[[spec]]
name = "bank_kvco_flatness"
figure = "bank.kvco_ratio"
max = 1.25
about = "Kvco ratio of the extracted bank"
