Design review of the emblin plan
================================

The plan (emblin architecture) was reviewed before any circuit work against the specification and its locked rows. The
reviewers worked concrete cases by hand from the kit's model cards and ran no circuit simulation.
Each finding below was fixed in the plan before the first schematic, and each names the testbench or
run that now covers it. R10 and R11 were checked for their mechanism with a simple hybrid-pi model, not
to their exact figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The vga span shrinks because the emitter resistance of each npn13G2 (28.5 ohm at Nx = 1) and any
       ballast turn the cell gain N into N(1 + a)/(1 + a N/M). With 2 V_T of ballast the span is 2.2 dB
       at typical and 1.7 dB at slow, under the 3 dB limit.
     - blocks gain_span
     - No ballast in the vga, 24 diode and 32 pair instances a side at 0.125 mA each, and a DAC of
       (6 + code)/13 of 8 mA, for about 6.1 dB typical and 5.9 dB slow. Only gain_fixed, whose ratio is
       fixed, carries ballast.
     - codes testbench, gain_span and gain_monotonic at every corner
   * - R2
     - The gain budget left out the transistors' own re in the degeneration voltage D and the
       capacitance of the output node, so D grew from 101 to 122 mV and the chain fell to 19.5 to 21 dB
       at slow and cold_high.
     - blocks gain_top at slow
     - D = (R_E + re) I + V_T = 0.085 V, an output node budget of 65 fF plus the bleed, and 2 dB of
       gain margin to both limits at every corner.
     - ac testbench, gain_top at every corner
   * - R3
     - The PMOS bleed's capacitance grows with its current, so the output time constant is
       R_L C_fixed + c_I (V_L - V_DC). An hv bleed puts the pole at 1.2 GHz and the chain at 20 dB at slow.
     - blocks gain_top (hv), costs 1.4 dB (lv)
     - lv PMOS bleed with L of about 0.3 um, and D lowered to 0.085 V so that V_L - V_DC is 0.95 V,
       which places the pole near 2.8 GHz.
     - ac and codes testbenches (gain and group delay)
   * - R4
     - The ef_out Vce is V_DC + Vbe + swing less the collector drop, independent of VCC, so it peaks at
       slow (high sheet resistance, cold): 1.49 V with a 0.2 V drop and 1.56 V with a 2 % mirror error.
       A collector diode instead forward-biases the base-collector junction by 0.3 to 0.5 V.
     - blocks vce_max at slow
     - A 0.4 V collector resistor and no diode, and the bleed and DAC currents from one mirror family.
     - vce testbench, vce_max at every corner
   * - R5
     - The output common mode is 0.75 V at slow, so an hv NMOS quantiser pair would need its tail below
       ground and only an ideal bench sink would pass.
     - costs margin, wrong load
     - The quantiser model is an sg13_hv_pmos pair with a real PMOS mirror tail, and the output common
       mode is given as 0.75 to 1.35 V.
     - every chain testbench, through the shared quantiser include
   * - R6
     - The 200 fF cap_cmim could be read as sitting on the quantiser drains, which would leave OUTP and
       OUTN with about 10 fF and hide the follower's negative resistance.
     - costs margin, wrong load
     - One cap_cmim from each quantiser gate (OUTP, OUTN) to GND.
     - the quantiser include, and the ac testbench prints the load capacitance at OUTP (load_cap_ff)
   * - R7
     - Peaking referred to the 10 MHz gain reads 0.58 dB on a flat chain when the source is coupled by
       20 pF into 4.2 kohm.
     - costs margin, false failures
     - 2 x 2 nF source coupling in every testbench (38 kHz corner).
     - stability testbench, peaking_dm
   * - R8
     - A 10 % area sigma on every npn13G2 gives 90 to 150 mV of differential output offset per sigma,
       which can push the vga pair and ef_out past 1.5 V and the bleed out of saturation on some seeds,
       and no row runs Vce under mismatch.
     - costs margin, device safety
     - 0.1 V a side of offset in every Vce and Vsd budget, 4 instances a side in ef_in and gm, ballast
       in gain_fixed. The hd testbench prints vce_max_v and bleed_vsd_min_v under every seed, and a make
       target checks Vce over 20 seeds at slow and cold_high.
     - hd testbench under mismatch samples, make target for the seed sweep
   * - R9
     - With 16 unballasted instances per role the HD2 sigma is about -58 dBc, so all 20 seeds pass only
       84 % of the time.
     - costs margin on a fixed row
     - Ballasted gain_fixed (8 and 16 instances), vga with 24 and 32, for an estimated sigma of
       -61.6 dBc with the limit at 3.8 sigma.
     - hd2_mismatch over 20 seeds
   * - R10
     - Wide hv NMOS tails (0.2, 0.8 and 1.4 pF) pass common mode from stage to stage and lift the
       common-mode gain to +2.7 dB near 15 GHz.
     - blocks peaking_cm
     - Series resistors at the tail sources (about 20 ohm in gain_fixed, 10 ohm in the DAC) or npn
       tails, and the row judged again with the extracted core.
     - stability testbench, peaking_cm at every corner
   * - R11
     - The gm input has negative resistance in both modes (CM -5.3 kohm from 0.22 to 46 GHz, DM
       -114 ohm from 5 to 38 GHz), which a base resistor alone cannot cure.
     - blocks rin_cm and rin_dm
     - A 500 ohm shunt from each gm base to a node decoupled by 2 pF for the lower band, a gm base
       resistor of 100 to 300 ohm for the upper band and 100 ohm base resistors in ef_in, at a cost of
       about 0.4 dB of gain and up to 1.2 dB of noise figure.
     - stability testbench, rin_dm and rin_cm
   * - R12
     - A signed cubic fitted from the compression between two levels cannot resolve stages at -75 to
       -90 dBc, because the gain change (2.25 HD3) is below the transient's amplitude error.
     - blocks model_hd3
     - Fit the complex third harmonic at the operating level after dividing out H(3f)/H(f)^3, with a
       fixed step of at most T/512 and reltol of 1e-5 or less; compression at four times the level only
       confirms the sign. The step is T/256 since the fit deck's cost study, which moved no stage term by
       more than 0.03 dB (notes "model: two-tone IM3 against the transistor chain").
     - tests/test_model_fit.py (cubics at -80 and -60 dBc within 0.5 dB, both signs) and
       tests/test_model_cascade.py (swapped sign); model_hd3 at tt and hd3_model at every corner; the
       model testbench prints how many cubics the compression at twice the amplitude agrees with

The reviewers found these sound: the DC levels at typical, the ef_in and gm Vce near 1.0 V, the tail
compliance at slow (0.43 to 0.51 V), the gm HD3 formula, the gain-cell noise terms, a noise figure of
about 7.7 dB typical and 9.5 dB hot at code 0, about 65 mW of power, about 85 ps of group delay, a core
area of about 13,000 um2, an HBT thermal time constant of about 5 ns, and a CI load of 60 to 110 CPU
minutes.

Where the circuits depart from these fixes
------------------------------------------

The first cuts showed that some fixes above needed more, and the circuits now differ from the plan in
these places. Each has a note in notes/ with its numbers.

- R1 and R9: the vga pair has 24 instances a side, not 32, because every instance puts about 5 fF on its
  collector. The codes testbench gives a span of 5.3 to 6.0 dB over the four corners rather than 5.9 to
  6.1 dB. The 20-seed HD2 is -57.2 dBc at worst, and most of it came from gm offset turned into second
  harmonic at the ef_out cascode, which 8 instances a side in gm and ef_in and more DC in the cascode cured.
- R2 and R3: the lv PMOS bleed showed about 67 fF/mA and the vga about 150 fF on each output, so the load
  pole fell near 1.2 GHz and the gain to 18.6 dB. ef_out now has a common-base cascode with the bleed on its
  emitters, R_L is 300 ohm and the gm degeneration is 43 ohm, which gives 22.4 to 24.2 dB over the corners.
  The cascode has since become a cell of its own (R13 below).
- R10: the DAC steers identical switched units, and a 10 ohm resistor per unit changed the common-mode
  current gain by less than 0.1 dB, so the units have none. The stability testbench covers the row.
- R11: the gm base resistors are 100 ohm, the low end of the range, because they were the largest noise
  source of the core.

Review of the built chain
-------------------------

The chain as first built put a common-base cascode between the vga collectors and the resistor loads, with
the lv PMOS bleed on the cascode emitters. That changed the architecture, so the built chain was reviewed
once more from its netlists, testbenches, records and notes, and the cases below were checked by simulating
the sign-off testbenches at tt, slow, fast and cold_high (operating points, a series probe, and the function
testbench rerun with every node saved). Every figure here comes from the schematics, and the runs that made
them are named in doc/records.md.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R13
     - The stability testbench no longer reached the output follower's input, the case the stability rows
       exist for. Seen through its 300 ohm base resistor the follower alone is at -6.5 kohm DM at 1.6 GHz
       (tt), and the R_L node is positive (at least 133 ohm DM and 30 ohm CM) only because R_L is in
       parallel. With R_L at 850 ohm or more the node turns negative near 7 GHz and every row still passes.
     - costs coverage
     - ef_out is split into two leaf cells: cascode (the common-base cascode, the bleeds and their bias)
       and ef_out (R_L, base resistors and followers, the architecture's R_L and follower I to V block),
       each with its own 100 uA reference. The top level joins them, and the stability testbench probes
       the R_L node from the cascode collectors in DM and CM as one more interface of rin_dm and rin_cm.
       We split the cell rather than bring the node out as two extra ports strapped at the top level,
       because such a cell only works when wired outside itself and hides the interface from layout.
     - stability testbench, rin_dm and rin_cm at every corner (probe 6)
   * - R14
     - The lv PMOS bleed ran above its 1.2 V rating, since its Vsd is the cascode base drop plus a Vbe
       and rises cold: 1.19 V at tt, 1.27 V at slow and 1.21 V at cold_high. No figure printed the lv
       MOS voltages.
     - costs margin (device reliability)
     - 130 ohm source resistors on the bleeds (0.3 V) and 1.52 kohm on their reference, each lv PMOS in
       its own n-well tied to its source, and the reference's gate taken 0.2 V below its drain so that
       its Vsd follows the bleeds'. At the top code's operating point the bleed Vsd is now 0.82 to 0.94 V
       over the locked corners, and the degeneration takes about a third off its noise current.
     - vce testbench, lv_mos_vds_max_v and lv_mos_vgs_max_v, recorded at every corner
   * - R15
     - The vga pair and the cascode are forward biased base to collector: the vga pair at -0.40 V (tt)
       and -0.38 V (fast), the cascode at -0.16 V at DC and -0.25 V at the trough. Their sum is
       Vbe_d - Vbe_c - V_DC, so no cascode base level puts both at -0.2 V or above. Mismatch had never
       been run at fast.
     - costs margin
     - None. Lowering the vga diode node moves the forward bias into the gain_fixed pair and cost 0.3 to
       0.8 dB of HD3 at fast and 1.6 dB at tt, and a lower V_DC costs cascode current or gain. An ideal
       level shift that puts every junction at -0.21 V or above gains only 0.5 to 0.9 dB of HD3 at fast
       and moves HD2 by less than 0.5 dB over the 20 seeds, so the forward bias stays. At fast and
       fast_low every seed converges (with rshunt at 1e8) and meets the HD2 limit, the worst at -51.3 dBc.
     - vce and hd testbenches, vcb_min_v; ``make vce-seeds`` at slow, cold_high, fast and fast_low
   * - R16
     - Start-up. In the first 10 ns after the function testbench's 1 ns supply ramp, while the bias was
       still starting, the ef_in followers reached a Vce of 2.6 V, gm 1.9 V and the cascode 1.7 V at
       cold_high. No figure covered start-up.
     - device safety, unverified at a realistic ramp
     - A start-up testbench with a 1 us supply ramp and no tone prints the largest npn Vce once VCC has
       passed 90 %, which is 1.17 V at most over the locked corners. It holds for that ramp with at most
       20 pF of input coupling, the case that was run (datasheet, Operating conditions). With the 2 nF that
       the other testbenches use for their 10 MHz reference, the ef_in followers carry their current at
       1.5 to 2.4 V of Vce for about 8 us, so the driver's coupling is a condition of the chain.
     - startup testbench, vce_max_v recorded at every corner

The review also found the gain at slow (24.2 dB) 1.8 dB under the 26 dB limit, short of the plan's 2 dB of
margin. It is left for the extracted core to settle. The repairs moved the top-code gain by 0.03 dB or less
at every corner (24.22 dB at slow).

With the drawn core extracted in every chain testbench (commit e151583, doc/records.md, section The chain with
the extracted core), the unlocked figures of R14 to R16 moved by 0.01 V or less at the four locked corners. The gain is 24.32 dB at slow
and 22.39 dB at fast, so the margins are 1.68 dB to the 26 dB limit and 2.39 dB to the 20 dB limit. The slow
margin stays below the plan's 2 dB, because a lower gain would raise the input level that 400 mVpp needs and
with it the HD3 of every stage. The R15 seed sweep, rerun with the extracted core, found seed 15 at -49.5 dBc
of HD2 at fast and -48.9 dBc at fast_low, against -50 dBc (the locked row, judged at tt, is met at -51.5 dBc).
That miss is open in signoff/pending and in notes/chain-hd2-mismatch-hot.md.

Review of the landed specification
----------------------------------

With the model and the datasheet landed, both configurations gave SIGNOFF PASS. This review ran CI on a
clean clone, read the netlists, notes and records, and reran copies of the sign-off decks with methods that
no project code uses (ngspice's own ``fourier``, the noise figure from total over source noise, a series
probe into the output follower, an outside check of the model, the start-up with every npn terminal saved,
and the hd testbench's 20 seeds at fast). The figures in the fix column come from doc/records.md (section The
redesigned output stack) and the notes named there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R17
     - HD2 under mismatch has no margin hot: seed 15 gives -49.5 dBc at fast and -48.9 dBc at fast_low
       against -50 dBc (the locked row, judged at tt, is met at -51.5 dBc), and the cause was not settled.
     - costs margin on a binding row
     - The per-block area replay of the three worst of 100 seeds at fast puts the worst seeds on the vga,
       whose pair-to-diode area error alone gives -53.6 to -56.1 dBc (notes "Chain: HD2 spread under
       mismatch, set by the vga's pair-to-diode areas"). The cascode now carries 1.98 mA instead of 1.67 mA, which lowers the HD2 that an
       offset makes at its emitter. The spread at fast after the change is in the records; where it misses
       the target it stays open in signoff/pending.
     - ``make hd2-spread`` (100 seeds at fast), ``make area-replay``, ``make vce-seeds``, recorded
   * - R18
     - The HD3 stretch row stays at -67.0 dBc at tt, and HD3 at fast has 3.9 dB of margin. The model puts
       both on the vga term, the depletion capacitance of the cascode emitter node under its log swing.
     - stretch row missed, margin for the coming layout
     - Three recorded attempts (notes "Output stack, attempt 1" to "attempt 3"). The third is taken: the
       cascode current rises from 1.67 to 1.98 mA at the same R_L, as far as the -0.43 V Vcb limit allows
       at slow_high and fast_passives_slow, and the bleed's drain capacitance halves. HD3 is now -69.4 dBc
       at tt, -66.0 dBc at fast and -65.2 dBc at fast_low. The model's vga term fell from -71.4 to -76.1
       dBc at tt, and the chain at tt is now held by gm's term inside the drawn core, so the stretch row
       stays open at -69.4 dBc.
     - hd3 and hd3_typ_stretch, the model's stage terms in the notes, ``make crossings``
   * - R19
     - Start-up holds only with an input coupling of 20 pF or less; with 2 nF the ef_in followers carry
       their current at up to 2.4 V of Vce for about 8 us.
     - device safety under a stated condition
     - None yet. The power-down mode, which holds the input pins at VCM_IN before the currents start, is
       later work, and until then the condition stands in the datasheet's operating conditions.
     - startup testbench with 2 nF coupling, with the power-down mode
   * - R20
     - CI took 45.6 minutes on a clean clone, and the model's fit deck held 1.8 GB in one ngspice.
     - costs every later change
     - The fit deck saves only its ports and frees each code's plots once written, which takes its peak
       memory from 1.86 to 0.18 GB (notes "model testbench: memory of the fit deck"). Its CPU time is set by its
       two transients, about 5 minutes at tt and 8.5 at cold_high for the whole model testbench. The CI
       time of a clean clone is in the README.
     - CI time in the README
   * - R21
     - measure/noise.py took a device whose name extends another's by an underscore (rb and rb_bias) for
       that device's noise generator.
     - wrong figure possible
     - The noise split takes a device's total only under a whole device name from the deck's own listing,
       and fails on any vector that is neither a listed device nor one of its generators.
     - the listed pytest case, now passing, and a real ngspice noise file in tests/cases/
   * - R22
     - The model's sign check disagreed for ef_out at tt, slow and cold_high by about 98 degrees.
     - model trust
     - The compression of the fundamental measures the in-band third-order kernel, which the follower's
       memory turns away from the third-harmonic kernel that the fit and the cascade use (notes "model:
       the sign check of ef_out"). The check now fits each cubic again from the third harmonic at twice
       the amplitude, and 4 of 4 signs agree at every locked corner.
     - model testbench, cubic_signs_agreeing and cubic_signs_checked

Review of the plan beyond the specification
-------------------------------------------

The plan's section on work beyond the specification was reviewed once by reading the plan, the cells, the
notes and the records, before any of that work started.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R23
     - A gain margin of 2 dB at both ends cannot hold, since the gain spreads 2.1 dB over the eight
       corners and D's V_T share alone moves it 1.2 dB over temperature.
     - target impossible
     - The target is 1.5 dB to each limit at all eight corners, and the redesign leaves the gain where it
       was (22.29 dB at fast_low, 24.37 dB at slow_high, so 2.29 and 1.63 dB of margin). No gain was taken
       from D.
     - ac and codes at the eight corners, recorded
   * - R24
     - The bleed on the R_L node was already tried and gave 20.7 dB at tt.
     - blocks gain_top at fast
     - Not tried again. The bleed stays on the cascode emitter.
     - none needed
   * - R25
     - A resistor bleed from VCC would break the tracking of the load DC with the DAC.
     - costs margin and device voltage
     - Not used. The bleed stays mirrored from IREF, with resistors only as its degeneration, and the V_DC
       spread over the passive corners is what sets the Vcb limit of attempt 3.
     - vce and hd at the eight corners
   * - R26
     - The HD3 target was not budgeted per stage, and the targets contradicted each other.
     - targets contradicted
     - Each attempt's note gives the model's stage terms at tt and fast before and after. The order in
       which targets give way was not needed for the binding rows, the device voltages, the HD2 spread or
       the gain margin, and the stretch row is the target that stays missed.
     - model stage terms in the notes, hd at fast_low
   * - R27
     - The worst of 20 seeds is a sample maximum, about 2.1 sigma, and moves by about 2.4 dB from one
       draw to another.
     - measurement gap
     - The spread is judged by the rms of the HD2 amplitude over 100 seeds at fast, and a before and after
       comparison uses the same draw: the redesign changed no npn instance, so each seed draws the same
       npn areas before and after, and the area replay names the block behind each seed.
     - ``make hd2-spread``, ``make area-replay``, recorded

Review of the drawn output stack
--------------------------------

With both cells drawn, the chain, the core and the output stack were reviewed from a clean-clone CI run,
a 100-seed HD2 run at fast, the netlists, notes and records, the function testbench's waveforms and
transistor runs kept outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R28
     - The function testbench read each code over the last 8 cycles of a 6.25 ns dwell, which held the
       code-step transient. The major carry (code 3 to 4) dips by about 6 dB for about 1.3 ns and settles
       within about 3 ns, so code 4 read 0.5 to 1.1 dB low, and at slow the figure counted 6 steps up
       although the settled gains rise by 0.8 dB.
     - a figure that misleads
     - Each code dwells 7.5 ns and is read over its last 4 cycles, after the bias has settled for 300 ns.
       The post step reads the gain one cycle at a time and prints the worst settling time to within
       0.1 dB over the seven steps (2.5 to 3.3 ns, code 3 to 4) and the deepest dip below the lower of the
       two codes (5.4 to 5.7 dB), and fails when a step has not settled before its window. At slow the
       settled count is 7.
     - function testbench at every corner, the datasheet's gain-step settling (notes "Chain function testbench:
       codes read before they settle")
   * - R29
     - The CI time of 46.5 minutes in the open items was measured beside other simulations; on an idle
       machine CI took 27.3 minutes, and its simulations 167 CPU minutes, about 90 of the 120 minutes that
       a 2-core CI machine would have.
     - a record that misleads; the budget nearly spent
     - The hd deck settles 5 cycles and reads 4 at 128 points a cycle (about a fifth of its CPU time, HD3
       and HD2 within 0.07 dB at every corner and 0.02 dB on the 20 seeds), the function testbench settles
       its bias without the tone in long steps (a ninth), and the model's fit transients run 4 cycles at
       T/256. Each testbench has a CPU budget a corner in the README, and ``make signoff`` prints the CPU
       time of every configuration. Clean clones of 220c264 and d2e2621 on an idle machine took 14 min 23 s
       and 16 min 56 s, with 60.3 and 71.9 CPU minutes in the sign-off runs.
     - CI time and CPU sum from a clean clone on an idle machine (notes "Chain: CI time with the drawn
       output stack")
   * - R35
     - HD2 under mismatch with both cells drawn, 100 seeds at fast: rms -59.8 dBc against the -62 dBc
       target, worst -50.1 dBc.
     - costs margin hot
     - Stays pending with its figures. No circuit changed in this round: the scan of D on the model did
       not promise the stretch row, so no attempt was made. The spread run again with the cheaper hd deck
       gives -59.80 dBc rms on the same draws, and the area replay of its three worst seeds finds the vga's
       areas in all three, with ef_in's or gm's beside them in two.
     - the 100-seed spread recorded with each drawn change (``make hd2-spread``)
   * - R36
     - The model's two-tone IM3 was 1.3 and 2.0 dB optimistic at tt against a transistor two-tone run,
       because each stage's cubic came from its third harmonic alone. In ef_out, whose memory sits ahead of
       its nonlinearity, the in-band cubic lies about 100 degrees from that one.
     - model trust
     - Each stage gets an in-band cubic from the compression of its fundamental between the fit deck's two
       transients, and the IM3 cascade uses it. A transistor two-tone run at tt sits beside the model's,
       and the larger difference of the two pairs is printed as im3_error_db (0.74 dB at tt against the
       1 dB target; 0.89 dB at fast on a run by hand). Second-order products mixing back were ruled out at
       -89.8 dBc or lower.
     - model testbench at tt (notes "model: two-tone IM3 against the transistor chain")
