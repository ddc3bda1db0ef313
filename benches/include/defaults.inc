* bench defaults: top code, 1.6 GHz, differential drive, 2 nF coupling
.param code=7 src_amp=0 src_freq=1.6g src_delay=0 src_sign=-1 src_noisy=1 src_couple=2n
