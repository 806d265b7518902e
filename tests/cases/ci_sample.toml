# CI sample: the six bench cells at 300 um, coupled fraction 0.5, 40 ps, both edges (12 cases)
cells      = ["sg13g2_nand2_1", "sg13g2_a21oi_2", "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_nor3_2", "sg13g2_buf_8"]
lengths_um = [300]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise", "fall"]
