[[cell]]
name = ""
