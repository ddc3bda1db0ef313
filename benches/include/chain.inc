* device under test with its bench: supply, reference, quantiser load behind 0 V probes
.include reference.inc
.include ../../top/emblin.spice
.include quantiser.inc
xdut inp inn outp outn g2 g1 g0 iref vcc 0 emblin
vprobe_outp outp outp_q dc 0
vprobe_outn outn outn_q dc 0
xload outp_q outn_q vcc 0 quantiser
