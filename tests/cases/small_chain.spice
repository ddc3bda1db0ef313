* small_chain case: two levels of subcircuits with npn13G2 devices, for the netlist tests
.subckt cell IN OUT VCC GND
xq1 VCC IN mid GND npn13G2 Nx=1
xq2[1] OUT mid GND GND npn13G2 Nx=1
xq2[0] OUT mid GND GND npn13G2 Nx=1
r1 mid GND 1k
xmbleed mid gate VCC VCC sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmhv mid gate VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends cell
.subckt pair A B Y VCC GND
xleft A y1 VCC GND cell
xright B Y VCC GND cell
xmtail y1 gate GND GND sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends pair
xdut in in2 out vcc 0 pair
xother in out2 vcc 0 cell
