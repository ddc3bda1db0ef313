* emblin stability: impedance into every block input and back into the output, DM and CM, and gain peaking
.include include/defaults.inc
.param code=0
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/reference.inc
.include include/quantiser.inc

* the chain block by block, with a series probe in front of each block input (the + side faces the block)
* and one between OUTP/OUTN and the quantiser that looks back into the output; the core and the output
* stack are the drawn ones, so probes 1, 2, 4, 6 and 7 see drawn cells on one side or both
xbias iref vcm ib_efin ib_gm ib_gf ib_vga ib_cascode ib_efout vcc 0 bias
vprobe1p in_p inp dc 0 ac 0
vprobe1n in_n inn dc 0 ac 0
xin in_p in_n vcm buf_p buf_n ib_efin vcc 0 ef_in
vprobe2p gm_p buf_p dc 0 ac 0
vprobe2n gm_n buf_n dc 0 ac 0
xcore gm_p gm_n core_p core_n ib_gm ib_gf vcc 0 core
vprobe4p vga_p core_p dc 0 ac 0
vprobe4n vga_n core_n dc 0 ac 0
xstack vga_p vga_n rload_p rload_n g2 g1 g0 ib_vga ib_cascode vcc 0 output_stack
vprobe6p out_p rload_p dc 0 ac 0
vprobe6n out_n rload_n dc 0 ac 0
xout out_p out_n outp outn ib_efout vcc 0 ef_out
vprobe7p outp outp_q dc 0 ac 0
vprobe7n outn outn_q dc 0 ac 0
xload outp_q outn_q vcc 0 quantiser

* wire loads as in the top level
xwire_bufp buf_p 0 cparasitic C=15f
xwire_bufn buf_n 0 cparasitic C=15f
xwire_corep core_p 0 cparasitic C=20f
xwire_coren core_n 0 cparasitic C=20f
xwire_outp outp 0 cparasitic C=10f
xwire_outn outn 0 cparasitic C=10f

* A second chain for the probes inside the drawn cells: gm to gain_fixed (probe 3) and vga to cascode
* (probe 5). It takes the same drive through its own source resistors and coupling, and the core and the
* stack are split into their schematic cells, with the drawn cells' extracted wiring capacitance on the
* nets between them and on their ports: 63 and 36 fF a side in the core, and 100, 55.3 and 2.8 fF a side
* on the stack's inputs, cascode emitter nodes and outputs.
esrcp_split srcp_split 0 srcp 0 1
esrcn_split srcn_split 0 srcn 0 1
rsrcp_split srcp_split srcp_split_r 100 noisy=0
rsrcn_split srcn_split srcn_split_r 100 noisy=0
csrcp_split srcp_split_r inp_split {src_couple}
csrcn_split srcn_split_r inn_split {src_couple}
iref_split iref_split 0 200u
rref_split iref_split 0 1meg
xbias_split iref_split vcm_split ib_efin_split ib_gm_split ib_gf_split ib_vga_split ib_cascode_split ib_efout_split
+ vcc 0 bias
xin_split inp_split inn_split vcm_split buf_split_p buf_split_n ib_efin_split vcc 0 ef_in
xgm_split buf_split_p buf_split_n gmout_p gmout_n ib_gm_split vcc 0 gm
vprobe3p gf_p gmout_p dc 0 ac 0
vprobe3n gf_n gmout_n dc 0 ac 0
xgf_split gf_p gf_n core_split_p core_split_n ib_gf_split vcc 0 gain_fixed
xvga_split core_split_p core_split_n load_split_n load_split_p g2 g1 g0 ib_vga_split vcc 0 vga
vprobe5p casc_p load_split_p dc 0 ac 0
vprobe5n casc_n load_split_n dc 0 ac 0
xcascode_split casc_p casc_n rload_split_p rload_split_n ib_cascode_split vcc 0 cascode
xout_split rload_split_p rload_split_n outp_split outn_split ib_efout_split vcc 0 ef_out
xload_split outp_split outn_split vcc 0 quantiser
xwire_gmoutp gmout_p 0 cparasitic C=63f
xwire_gmoutn gmout_n 0 cparasitic C=63f
xwire_coreoutp_split core_split_p 0 cparasitic C=36f
xwire_coreoutn_split core_split_n 0 cparasitic C=36f
xwire_corep_split core_split_p 0 cparasitic C=20f
xwire_coren_split core_split_n 0 cparasitic C=20f
xwire_bufp_split buf_split_p 0 cparasitic C=15f
xwire_bufn_split buf_split_n 0 cparasitic C=15f
xwire_stackinp_split core_split_p 0 cparasitic C=100f
xwire_stackinn_split core_split_n 0 cparasitic C=100f
xwire_loadp_split load_split_p 0 cparasitic C=55.3f
xwire_loadn_split load_split_n 0 cparasitic C=55.3f
xwire_stackoutp_split rload_split_p 0 cparasitic C=2.8f
xwire_stackoutn_split rload_split_n 0 cparasitic C=2.8f
xwire_outp_split outp_split 0 cparasitic C=10f
xwire_outn_split outn_split 0 cparasitic C=10f

* the post step expects exactly this order: for code 0 then 7, the DM gain, the CM gain,
* then DM and CM for probes 1 to 7
.control
set num_threads=1
set appendwrite
foreach setting 0 7
  alterparam code = $setting
  alterparam src_sign = -1
  reset
  ac dec 20 10meg 100g
  write stability.raw v(outp) v(outn) v(in_p) v(in_n)
  alterparam src_sign = 1
  reset
  ac dec 20 10meg 100g
  write stability.raw v(outp) v(outn) v(in_p) v(in_n)
  alter @vsrcp[acmag] = 0
  foreach probe 1 2 3 4 5 6 7
    alter @vprobe{$probe}p[acmag] = 0.5
    alter @vprobe{$probe}n[acmag] = -0.5
    ac dec 20 10meg 100g
    write stability.raw v(in_p) v(in_n) v(gm_p) v(gm_n) v(gf_p) v(gf_n) v(vga_p) v(vga_n) v(casc_p) v(casc_n) v(out_p) v(out_n) v(outp) v(outn) i(vprobe1p) i(vprobe1n) i(vprobe2p) i(vprobe2n) i(vprobe3p) i(vprobe3n) i(vprobe4p) i(vprobe4n) i(vprobe5p) i(vprobe5n) i(vprobe6p) i(vprobe6n) i(vprobe7p) i(vprobe7n)
    alter @vprobe{$probe}p[acmag] = 1
    alter @vprobe{$probe}n[acmag] = 1
    ac dec 20 10meg 100g
    write stability.raw v(in_p) v(in_n) v(gm_p) v(gm_n) v(gf_p) v(gf_n) v(vga_p) v(vga_n) v(casc_p) v(casc_n) v(out_p) v(out_n) v(outp) v(outn) i(vprobe1p) i(vprobe1n) i(vprobe2p) i(vprobe2n) i(vprobe3p) i(vprobe3n) i(vprobe4p) i(vprobe4n) i(vprobe5p) i(vprobe5n) i(vprobe6p) i(vprobe6n) i(vprobe7p) i(vprobe7n)
    alter @vprobe{$probe}p[acmag] = 0
    alter @vprobe{$probe}n[acmag] = 0
  end
end
.endc
.end
