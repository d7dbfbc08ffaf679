* line_tm2_200x8: ports only, for the extractor's port order
.subckt line_tm2_200x8 A B
.ends
