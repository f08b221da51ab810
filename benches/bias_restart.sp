hutch-vreg bias core start-up from its zero-current state at full supply
.include ../ip/ota.spice
.include ../ip/adaptive_bias.spice
.include ../ip/pass_device.spice
.include ../ip/feedback_divider.spice
.include fixtures.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* supply already up, reference present
vsupply vin 0 {vdd}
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

* pass gate clamp released, as the supply monitor's ready is whenever the supply is up
ren vin en 1k

* feedback at code 16 and the output load
vhigh high 0 {vdd}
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

* core clamp, released at 1 us
* the clamp holds the core at zero current through the operating point, so no node needs an
* initial condition
* it is short and narrow because its released charge and its leakage when off both pull nbias
* down, which would delay a start from leakage
vclamp clamp_drive 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rclamp clamp_drive clamp 1k
xclamp nbias clamp 0 0 sg13_lv_nmos w=2u l=0.13u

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
