[library]
cells = ["asdfda"]
layout = "build/gds/{cell}.gds"
