# Chain: HD2 spread under mismatch, set by the vga's pair-to-diode areas

Without mismatch the chain's HD2 at 400 mVpp output is -97.4 dBc at fast, so all the HD2 that the
hd2_mismatch row sees comes from npn13G2 area errors. We judge it by the rms of the HD2 amplitude over
100 seeds at fast, against the target of -62 dBc or lower (emblin architecture, "Targets for the output
stack"), and trace the worst seeds to their blocks by replaying their areas one block at a time.

## Spread over 100 seeds

The hd testbench ran 100 seeds at fast on the circuits of commit 5b6f863, with the drawn core extracted
(`signoff sim signoff/emblin.toml hd --corner fast --samples 100 -j 3 --out build/runs/spread_before`, in
the main checkout). `build/venv/bin/python -m measure.spread build/runs/spread_before --corner fast` reads
each seed's HD2 from its post.log, checks it against spec/values.csv, and gives:

| figure | value |
|---|---|
| seeds | 100, none without a figure |
| rms of the HD2 amplitude | -59.08 dBc |
| median | -61.32 dBc |
| worst | -49.50 dBc (seed 15) |
| next two | -51.40 dBc (seed 49), -52.56 dBc (seed 45) |

The rms misses the target by 2.9 dB. Seeds 1 to 20 are the draw of the earlier 20-seed runs at fast, and
seed 15 gives the same -49.5 dBc as there. In the same run the worst of seeds 21 to 40, 41 to 60, 61 to 80
and 81 to 100 is -54.3, -51.4, -55.1 and -53.1 dBc, which is how far a maximum of 20 moves between draws.

## Per-block area replay

The replay (measure/replay.py since it moved beside the measurement code, benches/replay.py in the commands below; `make area-replay`) runs the seed's own deck up to its transient (the AC
run, alterparam and reset) and prints the area of each of the 206 npn13G2 with `show`. Brackets in
instance names must be escaped (`show q.xdut.xin.xqp\[0\].qnpn13g2 : area`), because show reads a bracket
as an index. On seed 1 the areas were the same before and after reset (build/runs/h2/probe). Each replay then runs the hd
deck on the kit's nominal libraries, with every npn13G2 on a copy of the kit's nominal subcircuit that
takes the area as an instance parameter. The chosen block's devices get the seed's areas and every other
npn gets area 1. Each replay prints its areas again before the transient, and the script checks them.

The extracted core names its devices by number only, so they are split by their nets. The 16 gm devices
collect on the MID nets. The 48 gain_fixed devices either take their bases from the MID nets (32 pair
devices) or have base and collector on VCC (16 diodes). The 8 shorted dummies enter only the row with all
blocks. The vga row holds its 104 devices with the dump quad, and the vga is also replayed as its
48 diodes, its 48 pair devices and its 8 dump devices.

Two more rows check the replay. The row "all blocks, own draws" keeps the seed's own MOS, resistor and
capacitor mismatch. For that, the replacement subcircuit takes one unused draw where the kit's draws
the area, so that every later device gets the draw it had in the seed's run. ngspice does not evaluate a
parameter that nothing uses, so that draw enters the area multiplied by zero. The row "MOS and
passives" has the same draws with every npn at area 1.

HD2 in dBc at fast, every npn outside the named block at area 1:

| areas of | seed 15 | seed 49 | seed 45 |
|---|---|---|---|
| ef_in | -59.1 | -63.7 | -72.2 |
| gm | -93.1 | -76.7 | -66.8 |
| gain_fixed | -70.1 | -75.7 | -101.1 |
| vga with dump quad | -53.6 | -56.1 | -55.9 |
| vga diodes | -62.0 | -66.4 | -63.4 |
| vga pair | -57.9 | -59.5 | -60.5 |
| vga dump quad | -93.1 | -101.0 | -101.1 |
| cascode | -96.3 | -95.4 | -97.1 |
| ef_out | -87.1 | -100.7 | -108.2 |
| all blocks | -49.0 | -51.9 | -53.0 |
| all blocks, own draws | -49.5 | -51.4 | -52.6 |
| MOS and passives | -81.6 | -77.5 | -90.3 |
| seed's own run | -49.5 | -51.4 | -52.6 |
| vga eps from the areas | -4.67 % | +3.57 % | -3.66 % |

The block rows of seed 15 come from
`make area-replay RUN=/work/main/build/runs/spread_before CORNER=fast SEEDS=15 JOBS=2 VGA_PARTS=1 REPLAY_OUT=build/runs/h2/replay_before_15`,
and those of seeds 49 and 45 from the same command with `SEEDS="49 45" JOBS=3` and
`REPLAY_OUT=build/runs/h2/replay_before_49_45`. The last two replay rows come from
`build/venv/bin/python benches/replay.py /work/main/build/runs/spread_before --corner fast --seeds "15 49 45" -j 3`
with `--blocks all_own_draws --out build/runs/h2/replay_before_own_draws2` and with
`--blocks mos_passives --out build/runs/h2/replay_before_mos`.

With the seed's own draws the replay gives each seed's HD2 to within 0.01 dB, so the areas are read and
applied correctly. With MOS, resistors and capacitors nominal, all blocks together come within 0.4 to
0.5 dB. Seed 49 misses the script's 0.5 dB bar by 0.03 dB and is flagged as not reproduced. Its MOS and
passive mismatch alone gives -77.5 dBc, the largest of the three, and together with the npn areas it moves
the seed's HD2 by 0.5 dB.

## Cause

The vga sets the spread. Its areas alone give the largest HD2 in each of the three worst seeds, and its
diodes and pair add in amplitude. That is the static term of a gain cell whose pair-to-diode area ratio is
off (emblin architecture, "Matching and HD2"), HD2 = eps x / 2 with eps = (m - 1) / (m + 1), where
m = (A_pp A_dn) / (A_pn A_dp) is taken from the summed areas of the pair devices on each base (A_pp on INN,
A_pn on INP) and the diodes on each input (A_dp, A_dn). The three seeds' eps give the same modulation
x = 2 x 10^(HD2/20) / |eps| = 0.088 to within 2 %, so the vga's term is this static term alone. Over the 100
seeds the rms of eps is 2.02 %, against 0.1 / sqrt(24) = 2.04 % for 24 devices a group
(`build/venv/bin/python benches/replay.py /work/main/build/runs/spread_before --corner fast --seeds all --blocks none -j 3 --out build/runs/h2/areas_before`).
That puts the vga's rms term at 20 log10(0.0202 x 0.088 / 2) = -61.0 dBc, about two thirds of the power of
the -59.1 dBc spread. Seed 15 has the largest eps of the 100 seeds (4.67 %, 2.3 sigma).

The other terms are smaller and change from seed to seed: ef_in in seed 15 (-59.1 dBc), the gm in seed 45
(-66.8 dBc) and gain_fixed in seed 15 (-70.1 dBc). A follower and a split-tail pair make no HD2 from an
area error at low frequency, so these terms are offsets, which fits the cascode emitter node of the notes
"ef_out: mismatch offset turned into HD2 at the cascode". We did not test that path again here. Taken as
uncorrelated with the vga's term, they come to about -63.5 dBc rms. The cascode, ef_out, the dump quad and
the MOS and passives stay at -77 dBc or below in every seed.

## What it suggests

The -62 dBc target needs both groups of terms to come down. If the offset terms stay at -63.5 dBc rms,
the vga's term must reach -67.3 dBc rms, 6.3 dB below today.

| lever | acts on | expected effect |
|---|---|---|
| more vga instances | vga term | 3 dB per doubling of every group, but more collector capacitance on the cascode emitter node, which sets HD3 |
| larger vga diode bias for the same signal (lower x) | vga term | 6 dB per halving of x, at the cost of supply current |
| ballast in the vga | vga term | ruled out by the gain span (emblin architecture, "Matching and HD2") |
| higher cascode current | offset terms of ef_in and gm | HD2 falls with the square of the current, so 1.4 times today's current gives about 3 dB |
| more ef_in and gm instances | offset terms | 3 dB per doubling |
| less common-mode gain through the core's tails | gm and gain_fixed terms | little, because they stay at or below -66.8 dBc in the worst seeds |

With the offset terms 3 dB lower, twice the vga's instances would just reach -62 dBc rms. Each change must
be compared on the same areas, with the replay of these three seeds and with the eps of all 100 seeds.

## Since the output stack was drawn

The chain now holds 214 npn13G2, because the drawn output stack adds 8 dummies. Its devices carry only
numbers in the extracted netlist, so the replay sorts them by their nets into the vga's diodes on INP and
INN, its pair on base INN and INP, the dump quad, the cascode and the dummies, as it does for the core.
The runs above are on the schematic output stack.

With both cells drawn (`make hd2-spread JOBS=5` on commit 5dd0f6e, doc/records.md, section "HD2 under
mismatch with both cells drawn") the rms over 100 seeds at fast is -59.81 dBc, the median -62.82 dBc and
the worst -50.10 dBc (seed 80). Those are new draws, so the 0.5 dB against the schematic stack's -60.28 dBc
is not a comparison of the same areas, and the replay of the new worst seeds has not been run.
