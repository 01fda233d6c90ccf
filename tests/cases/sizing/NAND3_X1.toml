name = "NAND3_X1"
drive = 1
inputs = ["A", "B", "C"]
outputs = ["Y"]

# written out of arrival order on purpose
[[stage]]
output = "Y"
pulldown = "C & A & B"
