name = "bad_tie_same"
kind = "tie"
high = "T"
low = "T"
