* gain pins at a static code, each through 1 kohm
vcode2 code2 0 dc {vdd*floor(code/4)}
vcode1 code1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 dc {vdd*(code - 2*floor(code/2))}
rcode2 code2 g2 1k
rcode1 code1 g1 1k
rcode0 code0 g0 1k
