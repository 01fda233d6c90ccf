name = "AND2"
drive = 1
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
output = "n"
pulldown = "A & B"

[[stage]]
output = "Y"
pulldown = "n"
