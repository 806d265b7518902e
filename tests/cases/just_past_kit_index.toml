# One micrometre past the longest wire inside the load index of the kit's tt Liberty,
# whose input pins are lighter than those of the characterised library.
cells      = ["sg13g2_nand2_1"]
lengths_um = [1832]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise"]
