* underscore case: writes underscore_noise.raw and underscore_listing.txt for the noise-split tests
v1 in 0 dc 0 ac 1
rb in out 1k
rb_bias out 0 2k
xsub out 0 sub
.subckt sub a b
r_x a b 5k
c1 a b 1p
.ends
.control
listing e > underscore_listing.txt
noise v(out) v1 lin 3 1meg 2meg 1
setplot previous
write underscore_noise.raw all
.endc
.end
