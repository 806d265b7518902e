# shortest and longest wires of nand2_1_grid.toml at fraction 0.5 (8 cases)
cells      = ["sg13g2_nand2_1"]
lengths_um = [100, 600]
fractions  = [0.5]
slews_ps   = [40, 200]
edges      = ["rise", "fall"]
