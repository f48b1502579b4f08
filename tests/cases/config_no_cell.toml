# Test input: a configuration whose only cell has another name
[[cell]]
name = "other"
layout = ""
