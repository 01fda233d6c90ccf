name = "bad_expression"
drive = 1
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "(A & | B"
