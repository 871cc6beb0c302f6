[[cell]]
