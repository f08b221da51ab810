hutch-vreg through a long power-on reset and a warm reset at 0.1 mA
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

* supply ramp and bench reference
vsupply vin 0 pwl(0 0 10u {vdd})
vreference vref_source 0 dc 0.75
rreference vref_source vref 10k

* clock, and a reset held 50 us past the ramp, then low again for 20 us from 4.25 us after done
* the reset edges sit a quarter period from the clock edges
vclock clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 0 60.25u 0 60.26u {vdd} 82.75u {vdd} 82.76u 0 102.75u 0 102.76u {vdd})
rreset rst_source rst_n 1k

xlogic vin 0 clk rst_n cal_out trim0 trim1 trim2 trim3 trim4 cal_en cal_clk done sar_io
xdut vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out regulator

* 500 pF load and 0.1 mA that falls away below 50 mV
xload vout 0 output_load
vload_sense vout load 0
bload load 0 i={iload}*tanh(max(v(load), 0)/0.05)

* most of this run is held at one code, and a 100 ns step limit ran 12% faster than 40 ns with
* every figure at tt within 0.01 mV
* each done comes 18 us after the release, and scripts/startup_figures.py reads the calibrated
* output from 2 to 4 us after it
.tran 40n 126u 0 100n

* held from 5 us after the ramp until the first release
.meas tran held_high max v(vout) from=15u to=60.25u
.meas tran held_low min v(vout) from=15u to=60.25u
.meas tran held_error_pct param='max(held_high - 0.8, 0.8 - held_low) / 0.8 * 100'

* warm reset, from its falling edge to its release
.meas tran warm_high max v(vout) from=82.75u to=102.75u
.meas tran warm_low min v(vout) from=82.75u to=102.75u
.meas tran warm_error_pct param='max(warm_high - 0.8, 0.8 - warm_low) / 0.8 * 100'

.control
set num_threads=1
save v(vout) v(rst_n) v(done)
run

set wr_singlescale
set wr_vecnames
wrdata reset_cycle.dat v(vout) v(rst_n) v(done)
rusage time tranpoints
* quit here, because batch mode would run the analysis a second time and the
* co-simulated logic cannot be run twice
quit
.endc
.end
