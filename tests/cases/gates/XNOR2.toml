name = "XNOR2"
drive = 1
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
output = "A_N"
pulldown = "A"

[[stage]]
output = "B_N"
pulldown = "B"

[[stage]]
output = "Y"
pulldown = "(A & B_N) | (A_N & B)"
