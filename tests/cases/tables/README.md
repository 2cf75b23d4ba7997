# Corner tables for the logic bench

Generated files. Each folder holds the link model's table set of one corner,
written by `bench/lane.py` (its `model_tables` step) in the signoff `lane`
bench at tt, ss and ff on the schematic blocks of this tree, and copied here
unchanged as test inputs of the logic bench (`make -C rtl logic`). The model
and lane benches never read them: they make their own tables at their corner
on every run. Remake them by running the lane bench at each corner and
copying `tables/` from its run folder.
