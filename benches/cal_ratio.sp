hutch-vreg calibration divider, tap ratio against 15/16
.include ../ip/cal_divider.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* vout held at its target, switch on
vout vout 0 0.8
venable en 0 {vdd}

xcal 0 vout tap en cal_divider

.control
set num_threads=1
save v(tap) v(vout)
op
let tap_ratio_error_pct = 100*(v(tap)/v(vout)*16/15 - 1)
print tap_ratio_error_pct
.endc
.end
