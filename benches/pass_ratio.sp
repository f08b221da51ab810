hutch-vreg pass device, array to replica current ratio at 5 mA
.include ../ip/pass_device.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* supply through its wiring
vsupply supply 0 {vdd}
rsupply supply vin 0.5

* gate drive through a source resistance
vdrive drive 0 0
rdrive drive gate 10k

* output and sense held by the bench
vout vout 0 0.8
vsense sense 0 0.3

xpass vin gate vout sense pass_device

.control
set num_threads=1
save v(gate) i(vout) i(vsense)
dc vdrive 0 1.5 1m
meas dc gate_v find v(gate) when i(vout)=5m
meas dc replica_current find i(vsense) when i(vout)=5m
let pass_ratio = 5m/replica_current
print pass_ratio gate_v
.endc
.end
