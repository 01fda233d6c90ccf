# An inverting 2:1 multiplexer whose second stage pairs each data input with S or S_N in
# both networks; the pull-up is complementary to the pull-down only where S_N = !S.
name = "MUX2I_PAIRED"
drive = 1
inputs = ["A0", "A1", "S"]
outputs = ["Y"]

[[stage]]
output = "S_N"
pulldown = "S"

[[stage]]
output = "Y"
pulldown = "(A1 & S) | (A0 & S_N)"
pullup = "(A1 & S_N) | (A0 & S)"
