hutch-vreg start-up and calibration at 0.1 mA
.include ../ip/regulator.spice
.include fixtures.spice
.include logic_io.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* klu, because magic leaves every rppd body of the extracted dividers as a node held only by
* capacitors, and the default solver took 1.7 times as long over them
.options klu

.param vdd=1.2
.param iload=100u
.param ramp=10u
.param tstop={ramp+23u}

* supply ramp and bench reference
vsupply vin 0 pwl(0 0 {ramp} {vdd})
vreference vref_source 0 dc 0.75
rreference vref_source vref 10k

* clock, and power-on reset released 0.25 us after the ramp
vclock clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 0 {ramp+0.25u} 0 {ramp+0.26u} {vdd})
rreset rst_source rst_n 1k

xlogic vin 0 clk rst_n cal_out trim0 trim1 trim2 trim3 trim4 cal_en cal_clk done sar_io
xdut vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* 500 pF load and 0.1 mA that falls away below 50 mV
xload vout 0 output_load
vload_sense vout load 0
bload load 0 i={iload}*tanh(max(v(load), 0)/0.05)

* the print step also bounds the time step, and 40 ns ran a fifth to a quarter faster than 10 ns
* with every figure at tt within 0.1 mV
* done comes about 18.5 us after the ramp, and the calibrated output and the quiescent current are
* read from 2 to 4 us after it by scripts/startup_figures.py
.tran 40n {tstop}
.meas tran vout_peak max v(vout)

.control
set num_threads=1
save v(vout) v(vin) v(rst_n) v(clk) v(cal_clk) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsupply) i(vload_sense)
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(vin) v(rst_n) v(clk) v(cal_clk) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsupply) i(vload_sense)
rusage time tranpoints
* quit here, because batch mode would run the analysis a second time and the
* co-simulated logic cannot be run twice
quit
.endc
.end
