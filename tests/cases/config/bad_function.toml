[[cell]]
name = "nokit_1"
inputs = ["A"]
outputs = { Y = "!(A" }
