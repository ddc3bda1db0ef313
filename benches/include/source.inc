* bench source: ideal differential sine behind 2 x 100 ohm and 2 x 2 nF
* src_amp is the differential peak EMF, src_delay the start of the tone, src_sign is -1 for a differential
* and +1 for a common-mode drive
vsrcp srcp 0 dc 0 ac 0.5 sin(0 {src_amp/2} {src_freq} {src_delay})
esrcn srcn 0 srcp 0 {src_sign}
rsrcp srcp srcp_r 100 noisy={src_noisy}
rsrcn srcn srcn_r 100 noisy={src_noisy}
csrcp srcp_r inp {src_couple}
csrcn srcn_r inn {src_couple}
