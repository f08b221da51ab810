hutch-vreg settling of a trim trial at 0.1 mA
.include ../ip/regulator.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* klu, for the rppd body nodes of the extracted dividers
.options klu

.param vdd=1.2
.param iload=100u

* supply ramp and bench reference
vsupply vin 0 pwl(0 0 10u {vdd})
vreference vref_source 0 dc 0.75
rreference vref_source vref 10k

* the state machine's outputs, through 1 kOhm with 5 ns edges, trim4 rising with the supply
* cal_en 8 us after the ramp, then code 16 to 24 and back, 16 to 8 and back, 16 to 17 and back, 3 us apart
vcal_en cal_en_source 0 pwl(0 0 18u 0 18.005u {vdd})
rcal_en cal_en_source cal_en 1k
vcal_clk cal_clk_source 0 0
rcal_clk cal_clk_source cal_clk 1k
vtrim4 trim4_source 0 pwl(0 0 10u {vdd} 27u {vdd} 27.005u 0 30u 0 30.005u {vdd})
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 pwl(0 0 21u 0 21.005u {vdd} 24u {vdd} 24.005u 0 27u 0 27.005u {vdd} 30u {vdd} 30.005u 0)
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 pwl(0 0 33u 0 33.005u {vdd} 36u {vdd} 36.005u 0)
rtrim0 trim0_source trim0 1k

xdut vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* 500 pF load and 0.1 mA that falls away below 50 mV
xload vout 0 output_load
vload_sense vout load 0
bload load 0 i={iload}*tanh(max(v(load), 0)/0.05)

.control
set num_threads=1
save v(vout) v(vin) v(xdut.xloop.cal_tap) v(xdut.xloop.xcomparator.pre_a) v(xdut.xloop.xcomparator.pre_b) v(cal_en) v(trim4) v(trim3) v(trim0)
tran 10n 39u
let tap = v(xdut.xloop.cal_tap)
let preamp = v(xdut.xloop.xcomparator.pre_a) - v(xdut.xloop.xcomparator.pre_b)
set wr_singlescale
set wr_vecnames
wrdata trim_settle.dat v(vout) tap preamp v(vin) v(cal_en) v(trim4) v(trim3) v(trim0)
rusage time tranpoints
.endc
.end
