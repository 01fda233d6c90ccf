name = "BUF2"
drive = 1
inputs = ["A"]
outputs = ["X", "Y"]

[[stage]]
output = "X"
pulldown = "A"

[[stage]]
output = "Y"
pulldown = "X"
drive = 2
