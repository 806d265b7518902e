# CI sample: every built cell at 300 um, coupled fraction 0.5, 40 ps, both edges
cells      = ["sg13g2_nand2_1"]
lengths_um = [300]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise", "fall"]
