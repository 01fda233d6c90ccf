# The multiplexer of MUX2I_PAIRED.toml with S and S_N swapped in the pull-up: at A0=0, A1=1,
# S=0 (so S_N=1) neither network conducts.
name = "bad_pullup_swapped"
drive = 1
inputs = ["A0", "A1", "S"]
outputs = ["Y"]

[[stage]]
output = "S_N"
pulldown = "S"

[[stage]]
output = "Y"
pulldown = "(A1 & S) | (A0 & S_N)"
pullup = "(A1 & S) | (A0 & S_N)"
