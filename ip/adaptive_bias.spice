.subckt adaptive_bias vin vss sense nbias nboost

* beta multiplier
xcore1 nbias nbias vss vss sg13_lv_nmos w=1u l=2u
xcore2a pb nbias rs vss sg13_lv_nmos w=1u l=2u
xcore2b pb nbias rs vss sg13_lv_nmos w=1u l=2u
xcore2c pb nbias rs vss sg13_lv_nmos w=1u l=2u
xcore2d pb nbias rs vss sg13_lv_nmos w=1u l=2u
xrcore rs vss vss rppd w=0.5u l=150u
xpdiode pb pb vin vin sg13_lv_pmos w=4u l=2u
xpmirror nbias pb vin vin sg13_lv_pmos w=4u l=2u

* start-up
* the pull-up runs about 0.1 uA, and xsense holds start low once nbias is up
xpullup start vss vin vin sg13_lv_pmos w=0.15u l=60u
xsense start nbias vss vss sg13_lv_nmos w=1u l=2u
xkick pb start vss vss sg13_lv_nmos w=1u l=0.5u

* limit bias, two stacked units at the core current
xpcap vcap pb vin vin sg13_lv_pmos w=4u l=2u
xcapref vcap vcap vstack vss sg13_lv_nmos w=1u l=0.5u
xdioderef vstack vstack vss vss sg13_lv_nmos w=1u l=0.5u

* replica current limit, in series with the sense diode of the ota
* 60 units against one in the stack cap the replica branch at 46 to 119 uA over the corners (75 uA at tt)
xlimit sense vcap nboost vss sg13_lv_nmos w=1u l=0.5u m=60
.ends
