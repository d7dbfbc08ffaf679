[library]
cells = ["asdfda"]
layout = ""
