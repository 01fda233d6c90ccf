name = "bad_unused_input"
drive = 1
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "A"
