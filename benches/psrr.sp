hutch-vreg supply rejection at 5 mA
.include ../ip/regulator.spice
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
rtrim4 high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rcal_en 0 cal_en 1k
rcal_clk 0 cal_clk 1k

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* load, 500 pF in ten plates
xcl0 vout 0 cap_cmim w=182.6u l=182.6u
xcl1 vout 0 cap_cmim w=182.6u l=182.6u
xcl2 vout 0 cap_cmim w=182.6u l=182.6u
xcl3 vout 0 cap_cmim w=182.6u l=182.6u
xcl4 vout 0 cap_cmim w=182.6u l=182.6u
xcl5 vout 0 cap_cmim w=182.6u l=182.6u
xcl6 vout 0 cap_cmim w=182.6u l=182.6u
xcl7 vout 0 cap_cmim w=182.6u l=182.6u
xcl8 vout 0 cap_cmim w=182.6u l=182.6u
xcl9 vout 0 cap_cmim w=182.6u l=182.6u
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
.endc
.end
