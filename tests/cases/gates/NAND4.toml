name = "NAND4"
drive = 1
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "A & B & C & D"
