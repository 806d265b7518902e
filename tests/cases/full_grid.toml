# Full case grid: the six bench cells, three lengths, two coupled fractions, two slews, both edges (144 cases)
cells      = ["sg13g2_nand2_1", "sg13g2_a21oi_2", "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_nor3_2", "sg13g2_buf_8"]
lengths_um = [100, 300, 600]
fractions  = [0.5, 1.0]
slews_ps   = [40, 200]
edges      = ["rise", "fall"]
