hutch-vreg bias core start-up on a 10 us supply ramp
.include ../ip/ota.spice
.include ../ip/adaptive_bias.spice
.include ../ip/pass_device.spice
.include ../ip/feedback_divider.spice
.include ../ip/supply_monitor.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* supply ramp from zero, reference present
vsupply vin 0 pwl(0 0 10u {vdd})
vreference reference 0 0.75
rreference reference vref 10k

* bias core with its loads: the ota tails on nbias and nboost, the replica on sense
xbias vin 0 sense nbias nboost adaptive_bias
xota vin 0 fb vref gate nbias nboost en ota
xpass vin gate vout sense pass_device
cw_gate gate 0 60f
cw_sense sense 0 20f
cw_nbias nbias 0 30f
cw_nboost nboost 0 20f

* pass gate clamp released by the supply monitor, as in the whole circuit
xmonitor vin 0 vref nbias nboost en supply_monitor
cw_en en 0 10f

* feedback at code 16 and the output load
vhigh high 0 pwl(0 0 10u {vdd})
rtrim4 high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xfeedback vin 0 vout fb trim0 trim1 trim2 trim3 trim4 feedback_divider
cw_fb fb 0 15f
xload vout 0 output_load
bload vout 0 i=100u*tanh(max(v(vout), 0)/0.05)

* core current, read by one more unit on nbias with its drain held near the diode voltage
xreadout readout nbias 0 0 sg13_lv_nmos w=1u l=2u
vreadout readout 0 0.35

.control
set num_threads=1
save v(vout) i(vreadout)
tran 10n 15u 0 20n
meas tran core_current avg i(vreadout) from=14u to=15u
meas tran vout_peak max v(vout)
let ibias_ua = -core_current*1e6
print ibias_ua vout_peak
.endc
.end
