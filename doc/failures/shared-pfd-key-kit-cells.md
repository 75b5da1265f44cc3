# The PFD bench made its run again under signoff

The PFD bench under signoff is meant to take the run of itself that the model's block runs have
made at the same corner (benches/lib/share.sh). In CI's run of fa86ada both made their own runs,
about 2.2 processor-minutes a corner, because the shared folder's key read the PFD's netlist
with the kit's standard cells and blank lines in it: signoff puts the kit's cells into the model
bench's netlist and not into the PFD bench's, so the two keys differed. Both runs gave the same
figures at every corner.

Fix: the key leaves out blank lines and the kit's standard cells, which are never patched. The
two benches' keys at tt in that run's netlists are then the same.
