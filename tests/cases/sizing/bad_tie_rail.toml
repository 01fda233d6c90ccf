name = "bad_tie_rail"
kind = "tie"
high = "VPWR"
low = "LO"
