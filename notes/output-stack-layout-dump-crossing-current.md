# output stack layout: current in the dump collectors' crossings

## What failed

The second layout attempt on the cascode emitter wiring (notes "output stack layout: wiring
capacitance of the cascode emitter node") showed that the far crossings of the dump collectors broke
the kit's current densities (SG13G2 Process Specification, section Maximum Current Densities). At
code 0 seven of the 13 DAC units (4.3 mA) are steered into the dump quad, whose eight devices then
carry 0.54 mA each, and up to 0.6 mA over the bias spread.

## Cause

The far crossing was drawn once for every collector, sized for a pair device (0.17 mA at most): a
dump collector reached the other side's bus through one via2 cut and a 0.2 um metal3 line, which
allow 0.4 mA.

## Fix

The dump collectors' crossings now carry the current as in attempt 2, with two via2 cuts side by
side on a 0.8 um pad and 0.3 um of metal3 (0.6 mA), on the floorplan of 5dd0f6e (commit 10a3c40). The other far collectors keep one
cut, because a pair device carries at most 0.17 mA.

The wider crossings put 0.3 fF more on each side (LOADP / LOADN 55.8 / 55.5 fF from
`signoff extract signoff/output_stack.toml output_stack`). DRC found no errors and LVS matched
(`signoff run signoff/output_stack.toml --only drc,lvs,pex -j 1 --out build/runs/dumpfix/check`),
and HD3 did not move by more than 0.02 dB:

| run | corner | before, commit 5dd0f6e (attempt 2's baseline runs) | after, commit 10a3c40 |
|---|---|---|---|
| stack testbench, extracted | tt | -67.90 dBc | -67.89 dBc |
| stack testbench, extracted | fast | -65.27 dBc | -65.27 dBc |
| chain, both cells extracted | tt | -68.91 dBc | -68.90 dBc |
| chain, both cells extracted | fast | -65.41 dBc | -65.40 dBc |
| chain, both cells extracted | fast_low | -64.67 dBc | -64.66 dBc |

The after column comes from `signoff sim signoff/output_stack.toml output_stack --corner tt,fast`
(run build/runs/dumpfix/stack) and `signoff sim benches/crossings.toml hd --corner tt,fast,fast_low
--samples 0` (run build/runs/dumpfix/chain).
