[[cell]]
name = "nokit_1"
inputs = ["A"]
