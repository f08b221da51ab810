hutch-vreg loop gain at fb, Tian two-injection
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

* trim code 16, calibration idle
vhigh high 0 {vdd}
xidle high 0 trim0 trim1 trim2 trim3 trim4 cal_en cal_clk code16

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out fb_divider fb_ota regulator_loop

* probe: series voltage and shunt current on the ota side
vprobe fb_ota fb_divider dc 0 ac 1
iprobe 0 fb_ota dc 0 ac 0

* load, 500 pF in ten plates
xload vout 0 output_load
bload vout 0 i={iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
save v(fb_ota) i(vprobe) v(vout)
op
ac dec 40 100 1g
let v_inject = v(fb_ota)
let i_inject = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac1.i_inject*v(fb_ota) - ac1.v_inject*i(vprobe)) + ac1.v_inject + i(vprobe)))
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
meas ac dc_gain_db find vdb(loop) at=100
let pm_deg = 180 + phase_at_ugf
print ugf_hz pm_deg dc_gain_db
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat loop_mag loop_phase
.endc
.end
