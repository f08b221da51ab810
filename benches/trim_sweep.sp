hutch-vreg output against trim code, codes 0 to 31 at 0.1 mA
.include ../ip/regulator.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param iload=100u

* supply and reference
vsupply vin 0 {vdd}
vreference reference 0 0.75
rreference reference vref 10k

* calibration idle
vhigh high 0 {vdd}
rcal_en 0 cal_en 1k
rcal_clk 0 cal_clk 1k

* code staircase, one code every 5 us from 0 at t = 0
vtrim0 trim0_source 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
vtrim1 trim1_source 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
vtrim2 trim2_source 0 pulse(0 {vdd} 20u 1n 1n 19.999u 40u)
vtrim3 trim3_source 0 pulse(0 {vdd} 40u 1n 1n 39.999u 80u)
vtrim4 trim4_source 0 pulse(0 {vdd} 80u 1n 1n 79.999u 160u)
rtrim0 trim0_source trim0_in 1k
rtrim1 trim1_source trim1_in 1k
rtrim2 trim2_source trim2_in 1k
rtrim3 trim3_source trim3_in 1k
rtrim4 trim4_source trim4_in 1k

* driven as the state machine drives them, through the kit's buffers
xtrim0_out trim0 trim0_in vin 0 sg13g2_buf_2
xtrim1_out trim1 trim1_in vin 0 sg13g2_buf_2
xtrim2_out trim2 trim2_in vin 0 sg13g2_buf_2
xtrim3_out trim3 trim3_in vin 0 sg13g2_buf_2
xtrim4_out trim4 trim4_in vin 0 sg13g2_buf_2

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* load, 500 pF in ten plates
xload vout 0 output_load
bload vout 0 i={iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
save v(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 10n 160u 0 20n
meas tran vout_code0 avg v(vout) from=4u to=5u
meas tran vout_code16 avg v(vout) from=84u to=85u
meas tran vout_code31 avg v(vout) from=159u to=160u
print vout_code0 vout_code16 vout_code31
set wr_singlescale
set wr_vecnames
wrdata trim_sweep.dat v(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
