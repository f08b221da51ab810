.subckt pass_device vin gate vout sense

* pass array, 125 fingers
xarray vout gate vin vin sg13_lv_pmos w=8u l=0.13u m=125

* replica, one finger
xreplica sense gate vin vin sg13_lv_pmos w=8u l=0.13u

* miller capacitor and nulling resistor
* 18 pF in four plates, each under the kit's largest mim area
xcc1 gate comp cap_cmim w=54.8u l=54.8u
xcc2 gate comp cap_cmim w=54.8u l=54.8u
xcc3 gate comp cap_cmim w=54.8u l=54.8u
xcc4 gate comp cap_cmim w=54.8u l=54.8u
* the block has no vss, so the resistor body is the vin nwell
xrc comp vout vin rppd w=2u l=15.3u
.ends
