name = "BUF_X4"
drive = 4
inputs = ["A"]
outputs = ["X"]

[[stage]]
output = "X_N"
pulldown = "A"
drive = 1

[[stage]]
output = "X"
pulldown = "X_N"
