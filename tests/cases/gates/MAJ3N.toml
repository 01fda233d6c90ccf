name = "MAJ3N"
drive = 1
inputs = ["A", "B", "C"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "(A & B) | (C & (A | B))"
