kind = "schmitt"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pulldown = "A | B"
