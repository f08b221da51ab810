hutch-vreg start-up from a 1 us supply ramp at code 16, 0.1 mA
.include ../ip/regulator.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param iload=100u

* supply from zero in 1 us, ten times faster than the specification's ramp
vsupply vin 0 pwl(0 0 1u {vdd})
vreference reference 0 0.75
rreference reference vref 10k

* trim code 16 from the logic's supply, calibration idle, no search
xidle vin 0 trim0 trim1 trim2 trim3 trim4 cal_en cal_clk code16

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* 500 pF load and 0.1 mA that falls away below 50 mV
xload vout 0 output_load
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)

.control
set num_threads=1
save v(vout) v(vin)
tran 20n 14u
meas tran peak_v max v(vout)
* largest distance from 0.8 V from 5 us after the ramp to the end
meas tran settled_high max v(vout) from=6u to=14u
meas tran settled_low min v(vout) from=6u to=14u
let settled_error_pct = 100 * max(abs(settled_high - 0.8), abs(0.8 - settled_low)) / 0.8
print peak_v settled_error_pct
set wr_singlescale
set wr_vecnames
wrdata ramp_fast.dat v(vout) v(vin)
rusage time tranpoints
.endc
.end
