hutch-vreg model characterisation, ota
.include header.spice
.include cells.spice
.include params.spice

vsupply vin 0 {vdd}
vreference vref 0 0.75
ven en 0 {vdd}
vfb fb 0 0.75
vout out 0 {vg_light} ac 0
isense vin sense 0
xota vin 0 fb vref out nbias nboost en ota
xbias vin 0 sense nbias nboost adaptive_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output current against the input difference, base tail
dc vfb 0.6 0.9 1m
let iout = -i(vout)
wrdata ota_dc.dat iout
meas dc fb_balance when iout=0
set balance = "$&fb_balance"
echo "all fb_balance $balance"

* output current over the output range, saturated to either side
let supply = v(vin)[0]
set supply = "$&supply"
alter vfb dc=0.9
dc vout 0 $supply 2m
let iout = -i(vout)
wrdata ota_room_source.dat iout
alter vfb dc=0.6
dc vout 0 $supply 2m
let iout = -i(vout)
wrdata ota_room_sink.dat iout

* output admittance at balance
alter vfb dc=$balance
alter vout ac=1
ac lin 1 100k 100k
let g_out = -real(i(vout))
echo "all g_out $&g_out"
ac lin 1 1meg 1meg
let c_out = -imag(i(vout))/(2*pi*1meg)
echo "all c_out $&c_out"
.endc
.end
