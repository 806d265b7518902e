# Report sample

`summary.csv` and `folder.toml` were written by `zapcouple --workers 2 bench --grid tests/cases/nand2_1_100um.toml --out OUT` at tt, and copied here from OUT. The tests of `zapcouple report` read them.
