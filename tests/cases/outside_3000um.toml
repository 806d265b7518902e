cells      = ["sg13g2_nand2_1"]
lengths_um = [3000]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise"]
