name = "AOI21_X2"
drive = 2
inputs = ["A1", "A2", "B"]
outputs = ["Y"]

[[stage]]
output = "Y"
pulldown = "(A1 & A2) | B"
