hutch-vreg load step, 0.1 to 5 mA and back at code 16
.include ../ip/regulator.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* supply and reference
vsupply vin 0 {vdd}
vreference reference 0 0.75
rreference reference vref 10k

* trim code 16, calibration idle
vhigh high 0 {vdd}
xidle high 0 trim0 trim1 trim2 trim3 trim4 cal_en cal_clk code16

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* load, 500 pF in ten plates
xload vout 0 output_load

* load current in mA, 100 ns edges at 2 us and 8 us
vstep step 0 pwl(0 0.1 2u 0.1 2.1u 5 8u 5 8.1u 0.1)
bload vout 0 i=1m*v(step)*tanh(v(vout)/0.05)

.control
set num_threads=1
save v(vout) @bload[i]
tran 5n 14u 0 10n
meas tran vout_light find v(vout) at=1.9u
meas tran vout_min min v(vout) from=2u to=8u
meas tran vout_max max v(vout) from=8u to=14u
let droop_v = vout_light - vout_min
let overshoot_v = vout_max - vout_light
print droop_v overshoot_v
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vout) @bload[i]
.endc
.end
