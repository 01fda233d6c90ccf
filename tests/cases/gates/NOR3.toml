name = "NOR3"
drive = 1
inputs = ["A", "B", "C"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "A | B | C"
