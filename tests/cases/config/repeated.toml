[[cell]]
name = "inv_1"
inputs = ["A"]
outputs = { Y = "!A" }
