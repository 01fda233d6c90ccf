name = "bad_tie_inputs"
kind = "tie"
inputs = ["A"]
high = "HI"
low = "LO"
