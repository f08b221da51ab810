hutch-vreg model characterisation, pass device
.include header.spice
.include cells.spice

vsupply vin 0 {vdd}
vgate gate 0 {vdd-0.4} ac 1
vout vout 0 0.8
vsense sense 0 0.3
xpass vin gate vout sense pass_device

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drain current against gate, at two drain voltages
dc vgate 0.1 1.32 2m
let ipass = i(vout)
wrdata pass_dc.dat ipass
meas dc vg_light when ipass=100u
meas dc vg_heavy when ipass=5m
set light = "$&vg_light"
set heavy = "$&vg_heavy"
alter vout dc=0.65
dc vgate 0.1 1.32 2m
let ipass = i(vout)
wrdata pass_dc_low.dat ipass
alter vout dc=0.8

* gate admittances at both loads, well below and well above the rc corner
alter vgate dc=$light
ac lin 1 10k 10k
let c_gate_low = imag(-i(vgate))/(2*pi*10k)
echo "light c_gate_low $&c_gate_low"
ac lin 1 1g 1g
let c_gate_high = imag(-i(vgate))/(2*pi*1g)
let g_gate_high = real(-i(vgate))
let c_gate_drain = imag(i(vout))/(2*pi*1g)
echo "light c_gate_high $&c_gate_high"
echo "light g_gate_high $&g_gate_high"
echo "light c_gate_drain $&c_gate_drain"

alter vgate dc=$heavy
ac lin 1 10k 10k
let c_gate_low = imag(-i(vgate))/(2*pi*10k)
echo "heavy c_gate_low $&c_gate_low"
ac lin 1 1g 1g
let c_gate_high = imag(-i(vgate))/(2*pi*1g)
let g_gate_high = real(-i(vgate))
let c_gate_drain = imag(i(vout))/(2*pi*1g)
echo "heavy c_gate_high $&c_gate_high"
echo "heavy g_gate_high $&g_gate_high"
echo "heavy c_gate_drain $&c_gate_drain"

echo "all vg_light $light"
.endc
.end
