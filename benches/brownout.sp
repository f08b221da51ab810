hutch-vreg brown-out to 0.8 V and back at code 16, 0.1 mA
.include ../ip/regulator.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param iload=100u

* settled at the supply, down to 0.8 V in 1 us at 2 us, 10 us there, back in 1 us at 13 us
vsupply vin 0 pwl(0 {vdd} 2u {vdd} 3u 0.8 13u 0.8 14u {vdd})
vreference reference 0 0.75
rreference reference vref 10k

* trim code 16 from the logic's supply, calibration idle, no search
xidle vin 0 trim0 trim1 trim2 trim3 trim4 cal_en cal_clk code16

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* 500 pF load and 0.1 mA that falls away below 50 mV
xload vout 0 output_load
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)

* how far vout lies below the lower of 0.8 V and vin, a probe with nothing on it
bgap gap 0 v=min(0.8, v(vin)) - v(vout)

.control
set num_threads=1
save v(vout) v(vin) v(gap)
tran 20n 22u
* the dip runs from the start of the falling edge to 5 us after the rising one
meas tran dip_gap max v(gap) from=2u to=19u
let dip_mv = 1000 * dip_gap
meas tran peak_after_v max v(vout) from=13u to=22u
* largest distance from 0.8 V from 5 us after vin returns to the end
meas tran settled_high max v(vout) from=19u to=22u
meas tran settled_low min v(vout) from=19u to=22u
let settled_error_pct = 100 * max(abs(settled_high - 0.8), abs(0.8 - settled_low)) / 0.8
print dip_mv peak_after_v settled_error_pct
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(vout) v(vin)
rusage time tranpoints
.endc
.end
