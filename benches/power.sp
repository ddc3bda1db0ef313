* emblin power: supply power at the top code from a transient
.include include/defaults.inc
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/chain.inc

* the reference current is drawn from VCC through the bias block, so VCC carries all of it
.control
set num_threads=1
tran 10p 6n
meas tran supply_current avg i(vcc) from=3n to=6n
meas tran supply_volts avg v(vcc) from=3n to=6n
let power_mw = -supply_current * supply_volts * 1000
print power_mw
.endc
.end
