kind = "full"
configuration = "tt"
grid = "tests/cases/nand2_1_100um.toml"
