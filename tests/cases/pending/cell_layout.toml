[library]
cells = ["asdfda"]

[[cell]]
name = "asdfda"
layout = "build/gds/asdfda.gds"
