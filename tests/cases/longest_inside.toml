# Longest sg13g2_nand2_1 wire whose driver and aggressor loads stay inside the
# characterised load index at coupled fraction 0.5; 1829 um is past it.
cells      = ["sg13g2_nand2_1"]
lengths_um = [1828]
fractions  = [0.5]
slews_ps   = [40]
edges      = ["rise", "fall"]
