cells      = ["sg13g2_nand2_1"]
lengths_um = [100]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise", "fall"]
