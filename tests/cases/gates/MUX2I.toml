name = "MUX2I"
drive = 1
inputs = ["A0", "A1", "S"]
outputs = ["Y"]

[[stage]]
output = "S_N"
pulldown = "S"

[[stage]]
output = "Y"
pulldown = "(A1 & S) | (A0 & S_N)"
