# A fault's rerun found none of its sign-off run's block runs

The model's block runs were shared through one folder a corner, keyed by the corner's header and
the whole netlist. A fault that changes one cell therefore changed the key of every block run,
and the model bench's rerun would have made all of them again, 20 to 27 processor-minutes a
corner. Two more things kept the rerun from any shared run. signoff plants a fault in a copy of
the project under /var/tmp that holds nothing of build/signoff/nahir, and it writes the rerun's
results under faults/NAME/run in the folder of the sign-off run, so the rerun's shared folder is
a new and empty one. And the header that signoff writes for the copy names the coil model by its
path in the copy, so a key made from the header's text never matched the sign-off run's.

The block runs are now kept in groups, each keyed by the subcircuits that it simulates, the
header with the project's includes read in, and the benches' scripts. A fault's rerun also takes
finished groups from the shared folder of the sign-off run that holds it. This was first tried
on a small configuration of its own, with one command bench and a fault that changes one of two
cells: the rerun took the group of the unchanged cell from the sign-off run and made the other.
