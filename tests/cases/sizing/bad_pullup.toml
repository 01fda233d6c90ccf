name = "bad_pullup"
drive = 1
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "A & B"
pullup = "A & B"
