name = "OAI211"
drive = 1
inputs = ["A1", "A2", "B", "C"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "(A1 | A2) & B & C"
