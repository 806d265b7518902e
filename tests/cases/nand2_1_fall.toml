# Shares its 100 um case with nand2_1_100um.toml, so two runs write the same case names.
cells      = ["sg13g2_nand2_1"]
lengths_um = [100, 300]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["fall"]
