name = "AOI222"
drive = 1
inputs = ["A1", "A2", "B1", "B2", "C1", "C2"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "(A1 & A2) | (B1 & B2) | (C1 & C2)"
