# A NAND2 whose pull-up is written out: two pfets in parallel, each conducting with its gate low.
name = "NAND2_PULLUP"
drive = 1
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "A & B"
pullup = "A | B"
