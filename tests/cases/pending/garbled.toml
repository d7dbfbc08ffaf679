[library
cells = "asdfda"
