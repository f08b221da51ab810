hutch-vreg supply rejection at 5 mA
.include ../ip/regulator.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param iload=5m

* supply with the ac ripple, and reference
vsupply vin 0 dc {vdd} ac 1
vreference reference 0 0.75
rreference reference vref 10k

* trim code 16, calibration idle
vhigh high 0 {vdd}
xidle high 0 trim0 trim1 trim2 trim3 trim4 cal_en cal_clk code16

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* load, 500 pF in ten plates
xload vout 0 output_load
bload vout 0 i={iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
save v(vout)
op
ac dec 20 100 10meg
meas ac ripple_1k_db find vdb(vout) at=1k
meas ac ripple_1m_db find vdb(vout) at=1meg
let psrr_1k_db = -ripple_1k_db
let psrr_1m_db = -ripple_1m_db
print psrr_1k_db psrr_1m_db
let psrr_db = -vdb(vout)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat psrr_db
.endc
.end
