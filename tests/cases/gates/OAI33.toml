name = "OAI33"
drive = 1
inputs = ["A1", "A2", "A3", "B1", "B2", "B3"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "(A1 | A2 | A3) & (B1 | B2 | B3)"
