hutch-vreg bias core current with its own loads after a 10 us supply ramp
.include ../ip/adaptive_bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* supply ramp from zero
vsupply vin 0 pwl(0 0 10u {vdd})

xbias vin 0 sense nbias nboost adaptive_bias

* nbias loads: the ota base tail and the ten comparator tail units
xtail tail nbias 0 0 sg13_lv_nmos w=1u l=2u
xcomparatortails tail nbias 0 0 sg13_lv_nmos w=1u l=2u m=10
vtail tail 0 0.35

* sense diode of the ota on nboost
xsensediode nboost nboost 0 0 sg13_lv_nmos w=1u l=0.5u m=60

* one replica finger, its gate pulled low to ask for more than the limit
xreplica replica gate vin vin sg13_lv_pmos w=8u l=0.13u
vlimit replica sense 0
vgate gate_source 0 0
rgate gate_source gate 10k

* wiring between the blocks
cw_sense sense 0 20f
cw_nbias nbias 0 30f
cw_nboost nboost 0 20f

* core current, read by one more unit on nbias with its drain held near the diode voltage
xreadout readout nbias 0 0 sg13_lv_nmos w=1u l=2u
vreadout readout 0 0.35

.control
set num_threads=1
save i(vreadout) i(vlimit)
tran 10n 15u 0 20n
meas tran readout_current avg i(vreadout) from=14u to=15u
meas tran replica_current avg i(vlimit) from=14u to=15u
let core_ua = -readout_current*1e6
let limit_ua = replica_current*1e6
print core_ua limit_ua
.endc
.end
