# One case, for the runs that are killed on purpose
cells      = ["sg13g2_nand2_1"]
lengths_um = [100]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise"]
