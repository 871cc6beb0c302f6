[[cell]]
name = "nokit_1"
inputs = ["A", "EN"]
outputs = { Y = "A" }
three_state = { Y = "OE" }
