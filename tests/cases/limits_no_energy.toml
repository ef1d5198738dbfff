[[spec]]
name = "sleep"
max = 1
unit = "uA"
