hutch-vreg loop gain at fb, Tian two-injection
.include ../ip/regulator.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param iload=100u

* The regulator top is repeated here with fb split into fb_divider and fb_ota,
* because a probe can only be put in series with a net that the bench can reach.
* Keep its wiring and wire loads the same as the regulator subcircuit.
.subckt regulator_open vin vss vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out fb_divider fb_ota
xota vin vss fb_ota vref gate nbias nboost ota
xbias vin vss sense nbias nboost adaptive_bias
xpass vin gate vout sense pass_device
xfeedback vin vss vout fb_divider trim0 trim1 trim2 trim3 trim4 feedback_divider
xcal vss vout cal_tap cal_en cal_divider
xcomparator vin vss cal_tap vref cal_clk cal_en nbias cal_out comparator
cw_gate gate vss 60f
cw_vout vout vss 150f
cw_fb fb_ota vss 15f
cw_sense sense vss 20f
cw_nbias nbias vss 30f
cw_nboost nboost vss 20f
cw_tap cal_tap vss 15f
cw_vref vref vss 30f
.ends

* supply and reference
vsupply vin 0 {vdd}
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

xregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out fb_divider fb_ota regulator_open

* probe: series voltage and shunt current on the ota side
vprobe fb_ota fb_divider dc 0 ac 1
iprobe 0 fb_ota dc 0 ac 0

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
.endc
.end
