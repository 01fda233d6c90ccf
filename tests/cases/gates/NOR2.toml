name = "NOR2"
drive = 1
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "A | B"
