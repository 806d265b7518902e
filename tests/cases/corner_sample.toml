# Corner sample: sg13g2_nand2_1 at 300 um, coupled fraction 0.5, 40 ps, both edges (2 cases), run at ss and ff
cells      = ["sg13g2_nand2_1"]
lengths_um = [300]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise", "fall"]
