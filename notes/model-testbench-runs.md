# model testbench: three ways a run was lost

## What failed

The first runs of the model testbench failed three times before a circuit figure came out. With a
`.spiceinit` of its own in the run folder (to hold ngspice to one thread), ngspice stopped at the first
MOS with "Unknown model type psp103va". With a `.save` line in the fit deck (to keep the raw files small),
every `.noise` run stopped with "no data saved for Noise analysis". And a run of the model fault's search
at slow finished and wrote all its raw files, but the testbench threw it away, because gmin stepping had
printed "Warning: singular matrix" before it converged.

## Cause

signoff hands its own `.spiceinit` (one thread and the kit's OSDI models) to ngspice through
SPICE_USERINIT_DIR. With the folder's own `.spiceinit` present, the OSDI models were not loaded in that
run, and without it they were. With the `.save` line, ngspice reported that it had saved nothing for
`.noise`, and without it the noise runs completed. The testbench's list of error lines took "singular
matrix" for an error, where ngspice recovers from it.

## Fix

The testbench writes no `.spiceinit` and refuses to run when SPICE_USERINIT_DIR is not set. The fit deck
has no `.save` line, and each `write` names its vectors instead. A singular matrix is no longer in the
error lines (tests/test_model_bench.py holds a log with one that must pass and three that must fail).
