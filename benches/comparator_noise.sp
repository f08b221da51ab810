hutch-vreg calibration comparator, preamp noise and gain
.include ../ip/comparator.spice
.include ../ip/cal_divider.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.options sparse

.param vdd=1.2

* supply, output level and reference
vsupply vin 0 {vdd}
voutput vout 0 dc 0.8 ac 1
vreference reference 0 0.75
rreference reference vref 10k

* preamp on, latch held in reset
ven enable 0 {vdd}
ren enable en 1k
rclock 0 clk 1k

* tail bias, one base unit at 1 uA
ibias vin nbias 1u
xbiasdiode nbias nbias 0 0 sg13_lv_nmos w=1u l=2u

xcal 0 vout tap en cal_divider
xcomparator vin 0 tap vref clk en nbias out comparator
cw_tap tap 0 15f

.control
set num_threads=1
op
let offset_out_mv = (v(xcomparator.pre_a) - v(xcomparator.pre_b))*1e3
ac dec 20 1 10g
let gain = mag(v(xcomparator.pre_a) - v(xcomparator.pre_b))
meas ac output_gain find gain at=1k
meas ac bandwidth_hz when gain=output_gain*0.7071 fall=1
noise v(xcomparator.pre_a, xcomparator.pre_b) voutput dec 20 1 10g
setplot ac1
let noise_out_uv = noise2.onoise_total*1e6
let noise_vout_uv = noise_out_uv/output_gain
let noise_tap_uv = noise_vout_uv*15/16
let preamp_gain = output_gain*16/15
let offset_vout_mv = op1.offset_out_mv/output_gain
print preamp_gain bandwidth_hz noise_out_uv noise_tap_uv noise_vout_uv offset_vout_mv
.endc
.end
