# sg13g2_nand2_1 part of the full case grid (24 cases)
cells      = ["sg13g2_nand2_1"]
lengths_um = [100, 300, 600]
fractions  = [0.5, 1.0]
slews_ps   = [40, 200]
edges      = ["rise", "fall"]
