hutch-vreg supply monitor, supply thresholds of ready
.include ../ip/supply_monitor.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* klu, because the extraction leaves every rppd body as a floating net, and these slow the
* default solver's factoring eightfold
.options klu

.param vdd=1.2

* supply up and back down, at 1 mV/us through both thresholds
* a ramp of vdd in 100 us reads them up to 4 mV late on the extracted layout, and ready switches
* within one step, so the step limit below sets the resolution in vin
vsupply vin 0 pwl(0 0 10u 0.85 160u 1.0 170u {vdd} 180u {vdd} 190u 0.95 290u 0.85 300u 0)
bhalf half 0 v=0.5*v(vin)

* reference as in the regulator
vreference reference 0 0.75
rreference reference vref 10k

* tail bias, one base unit at 1 uA
ibias vin nbias 1u
xbiasdiode nbias nbias 0 0 sg13_lv_nmos w=1u l=2u

* the ota's boost diode
xboostdiode nboost nboost 0 0 sg13_lv_nmos w=1u l=0.5u m=60

xmonitor vin 0 vref nbias nboost ready supply_monitor

* wire loads of the regulator
cw_vref vref 0 30f
cw_nbias nbias 0 30f
cw_nboost nboost 0 20f
cw_ready ready 0 10f

.control
set num_threads=1
save v(vin) v(ready) v(half)
tran 0.1u 300u 0 1u

* a failed measure keeps the value set here, so a missing crossing reads as -1
let ready_rise_v = -1
let ready_fall_v = -1
meas tran ready_rise_v find v(vin) when v(ready)=v(half) rise=last to=170u
meas tran ready_fall_v find v(vin) when v(ready)=v(half) fall=1 from=180u

* the rise counts only if ready falls again
if ready_fall_v < 0
  let ready_rise_v = -1
end
let hysteresis_mv = (ready_rise_v - ready_fall_v)*1e3
print ready_rise_v ready_fall_v hysteresis_mv
.endc
.end
