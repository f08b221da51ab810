hutch-vreg line step 1.08 to 1.32 V and back in 1 us at code 16
.include ../ip/regulator.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param iload=100u

* from the corner's supply down to 1.08 V over 2 us, settled by 5 us, then up to 1.32 V in 1 us
* at 5 us and back down in 1 us at 13 us
vsupply vin 0 pwl(0 {vdd} 0.5u {vdd} 2.5u 1.08 5u 1.08 6u 1.32 13u 1.32 14u 1.08)
vreference reference 0 0.75
rreference reference vref 10k

* trim code 16 from the logic's supply, calibration idle
xidle vin 0 trim0 trim1 trim2 trim3 trim4 cal_en cal_clk code16

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* 500 pF load and the load current, which falls away below 50 mV
xload vout 0 output_load
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)

.control
set num_threads=1
save v(vout) v(vin)
tran 20n 21u
* rise and fall of vout against its value just before the rising edge, over both edges
meas tran before_v find v(vout) at=5u
meas tran highest max v(vout) from=5u to=21u
meas tran lowest min v(vout) from=5u to=21u
let rise_mv = 1000 * (highest - before_v)
let fall_mv = 1000 * (before_v - lowest)
print rise_mv fall_mv
set wr_singlescale
set wr_vecnames
wrdata line_step.dat v(vout) v(vin)
rusage time tranpoints
.endc
.end
