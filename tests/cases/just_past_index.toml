# One micrometre past the longest wire inside the load index.
cells      = ["sg13g2_nand2_1"]
lengths_um = [1829]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise"]
