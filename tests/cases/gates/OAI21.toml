name = "OAI21"
drive = 1
inputs = ["A1", "A2", "B"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "(A1 | A2) & B"
