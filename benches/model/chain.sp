hutch-vreg model characterisation, replica to tail
.include header.spice
.include cells.spice
.include params.spice

vsupply vin 0 {vdd}
vreference vref 0 0.75
ven en 0 {vdd}
vgate gate 0 {vg_light}
vout vout 0 0.8
vsense sense sense_bias 0
xpass vin gate vout sense pass_device
xbias vin 0 sense_bias nbias nboost adaptive_bias

* fb held low, so the ota sinks its whole tail from a held output
vfb fb 0 0.6
vota ota_out 0 {vg_light}
xota vin 0 fb vref ota_out nbias nboost en ota

* probe of the boost node
inboost 0 nboost dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate 0.1 1.32 2m
let ipass = i(vout)
let isense = i(vsense)
let itail = -i(vota)
let vboost = v(nboost)
wrdata chain_dc.dat ipass isense itail vboost

* boost node capacitance at light load, well above its own corner
alter inboost ac=1
ac lin 1 300meg 300meg
let c_boost = imag(1/v(nboost))/(2*pi*300meg)
echo "light c_boost $&c_boost"
.endc
.end
