# The tt corner of signoff/olhv.limits.toml, alone
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
