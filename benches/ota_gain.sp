hutch-vreg ota dc gain from fb to the pass gate
.include ../ip/ota.spice
.include ../ip/pass_device.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param iload=5m
.param iboost=40u

* supply, reference and enable
vsupply vin 0 {vdd}
vreference reference 0 0.75
rreference reference vref 10k
ren vin en 1k

* feedback input, swept around vref
vfeedback feedback 0 0.75
rfeedback feedback fb 10k

* base bias into one tail unit, boost current into the sense diode of the ota
ibias vin nbias 1u
xbiasdiode nbias nbias 0 0 sg13_lv_nmos w=1u l=2u
iboost vin nboost {iboost}

xota vin 0 fb vref gate nbias nboost en ota

* pass device as the load, output held near 0.8 V, replica drain held low
xpass vin gate vout sense pass_device
vhold hold 0 0.8
rhold hold vout 10
iload vout 0 {iload}
vsense sense 0 0.3

.control
set num_threads=1
save v(gate) i(vhold)
dc vfeedback 0.72 0.78 0.1m
meas dc fb_coarse when i(vhold)=0
let low = fb_coarse - 0.5m
let high = fb_coarse + 0.5m
dc vfeedback $&low $&high 5u
let slope = deriv(v(gate))
meas dc fb_v when i(vhold)=0
meas dc gate_v find v(gate) when i(vhold)=0
meas dc slope_at find slope when i(vhold)=0
let ota_gain_db = 20*log10(abs(slope_at))
print ota_gain_db fb_v gate_v
.endc
.end
