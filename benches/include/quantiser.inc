* quantiser input pair: hv PMOS pair, 200 uA mirror tail, 2 kohm drains, 200 fF cap_cmim on each gate
.subckt quantiser INP INN VCC GND
xpair_p drain_p INP tail VCC sg13_hv_pmos w=10u l=0.45u ng=2 m=1
xpair_n drain_n INN tail VCC sg13_hv_pmos w=10u l=0.45u ng=2 m=1
rdrain_p drain_p GND 2k
rdrain_n drain_n GND 2k
xtail tail gate VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
xdiode gate gate VCC VCC sg13_hv_pmos w=40u l=1u ng=4 m=1
itail gate GND 200u
* 11.5 um square gives 200 fF
xcap_p INP GND cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcap_n INN GND cap_cmim w=11.5e-6 l=11.5e-6 m=1
.ends quantiser
