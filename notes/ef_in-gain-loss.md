# ef_in: gain from the source is about 0.6 dB below the budget

The gain from the 200 ohm source to the gm bases is -1.09 dB at 1.6 GHz at tt (-1.04 dB slow, -1.18 dB fast), with the gm input modelled by its 500 ohm shunts, 200 ohm base resistors and a 4 + 4 instance pair at 1.5 mA per side. The budget of -0.45 dB cannot be met with the 2 kohm bias resistors alone, because they form a 4 kohm differential load on the 200 ohm source and cost 0.42 dB. The rest (0.6 dB) is the follower output resistance (about 33 ohm at 1.0 mA per side) against the 500 ohm shunts. Raising the follower current to 1.5 mA per side should recover about 0.2 dB for 1 mA more supply current (an estimate, not simulated). We kept 1.0 mA and left the choice to the chain budget.

The followers now have 8 instances per side at the same 1.0 mA, to cut their share of the mismatch offset
(ef_out-mismatch-hd2.md). The figures above come from the earlier 4-instance block test. In the chain the gain
loss is carried by the ef_out cascode and the lower gm degeneration.
