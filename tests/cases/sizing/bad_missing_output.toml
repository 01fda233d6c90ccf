name = "bad_missing_output"
drive = 1
inputs = ["A", "B"]
outputs = ["Y"]

[[stage]]
pulldown = "A & B"
