# Core configuration: the blocks around the core

## What failed

The core's configuration first listed bias, ef_in, vga and ef_out beside the core, with their xschem
netlists and no layout, so that signoff would supply their subcircuits to the core testbench. The runs
worked, but `signoff run signoff/core.toml` failed every row with "bias, ef_in, core, vga, ef_out has no
layout yet": an analog configuration holds every listed block to its layout, so the rows could never pass
once the core alone is drawn.

## Fix

The configuration lists the core only. `make netlists` now also writes build/blocks/{bias,ef_in,vga,ef_out}.spice
from the xschem netlists, restoring the .subckt and .ends lines that xschem comments out and dropping the
closing .end, and the core testbench includes them. signoff then reports "core has no layout yet" only,
and the figures did not move.
