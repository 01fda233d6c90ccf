name = "bad_unknown_key"
drive = 1
inputs = ["A"]
outputs = ["Y"]
function = "!A"

[[stage]]
output = "Y"
pulldown = "A"
