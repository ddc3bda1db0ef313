* replay case: the kit's nominal npn13G2, cut short
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1

Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ is = '4.81E-17*(Nx*0.25)*vbic_is'
R1 bn s1 1
.ends npn13G2
