hutch-vreg model characterisation, ota mirror steps
.include header.spice
.include cells.spice
.include params.spice

vsupply vin 0 {vdd}
vreference vref 0 0.75
ven en 0 {vdd}
vfb fb 0 pwl(0 {fb_balance} 100n {fb_balance} 101n {fb_step})
vout out 0 {vg_light}
isense vin sense 0
xota vin 0 fb vref out nbias nboost en ota
xbias vin 0 sense nbias nboost adaptive_bias

* boost current at the heavy load, read back in the control block
vheavy heavy 0 {sense_heavy}
rheavy heavy 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let sense_value = v(heavy)
set heavy = "$&sense_value"
tran 0.2n 1.5u
let iout = -i(vout)
wrdata ota_step_light.dat iout
alter isense dc=$heavy
tran 0.1n 300n
let iout = -i(vout)
wrdata ota_step_heavy.dat iout
.endc
.end
