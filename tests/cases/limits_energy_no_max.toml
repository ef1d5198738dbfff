[[spec]]
name = "energy"
min = 0
unit = "pJ"
