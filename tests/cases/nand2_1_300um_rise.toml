# First case of the CI sample alone, the case that zapcouple check runs
cells      = ["sg13g2_nand2_1"]
lengths_um = [300]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise"]
