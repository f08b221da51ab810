.subckt supply_monitor vin vss vref nbias nboost ready

* supply divider, fourteen 100 kOhm units
* the tap sits at 6/7 of vin once ready, and two bottom units are shorted until then,
* so ready rises near 0.91 V and falls about 15 mV lower. the ratios alone would give 25 mV,
* but near 0.9 V of supply the pair is short of headroom and its trip level follows the tap
xtop1 vin top vss rppd w=0.5u l=190u
xtop2 top tap vss rppd w=0.5u l=190u
xbottom1 tap bottom1 vss rppd w=0.5u l=190u
xbottom2 bottom1 bottom2 vss rppd w=0.5u l=190u
xbottom3 bottom2 bottom3 vss rppd w=0.5u l=190u
xbottom4 bottom3 bottom4 vss rppd w=0.5u l=190u
xbottom5 bottom4 bottom5 vss rppd w=0.5u l=190u
xbottom6 bottom5 bottom6 vss rppd w=0.5u l=190u
xbottom7 bottom6 bottom7 vss rppd w=0.5u l=190u
xbottom8 bottom7 bottom8 vss rppd w=0.5u l=190u
xbottom9 bottom8 bottom9 vss rppd w=0.5u l=190u
xbottom10 bottom9 bottom10 vss rppd w=0.5u l=190u
xbottom11 bottom10 bottom11 vss rppd w=0.5u l=190u
xbottom12 bottom11 vss vss rppd w=0.5u l=190u
xhysteresis bottom10 ready_n vss vss sg13_lv_nmos w=1u l=0.13u

* comparator against vref, one base unit of tail
* the pair and the stage pmos are written in the 2 um fingers that the layout draws, because near
* 0.9 V of supply the pair runs out of saturation, and the narrow fingers put both thresholds
* 2 to 5 mV lower than single wide devices do
xcompare_tail common nbias vss vss sg13_lv_nmos w=1u l=2u
xcompare_tap sense tap common vss sg13_lv_nmos w=2u l=1u m=2
xcompare_ref good vref common vss sg13_lv_nmos w=2u l=1u m=2
xcompare_diode sense sense vin vin sg13_lv_pmos w=2u l=1u
xcompare_mirror good sense vin vin sg13_lv_pmos w=2u l=1u

* second stage and output inverter
* the stage pmos is strong, so it outpulls its sink while the first stage is still short
* of headroom early in the supply ramp, and the weak pull-up holds ready low while the
* bias core is off
xstage_p ready_n good vin vin sg13_lv_pmos w=2u l=0.13u m=4
xstage_n ready_n nbias vss vss sg13_lv_nmos w=1u l=2u
xpullup ready_n vss vin vin sg13_lv_pmos w=0.15u l=40u
xinvert_n ready ready_n vss vss sg13_lv_nmos w=1u l=0.13u
xinvert_p ready ready_n vin vin sg13_lv_pmos w=2u l=0.13u

* supply-ramp boost into the ota's boost diode, once ready
* a tail of a few microamps cannot move the pass gate and its miller capacitor as fast
* as vin ramps, and vout then runs 50 mV high, so 5 pF on vin through two 1:8
* mirrors add about 30 uA of tail while the supply rises at 0.1 V/us, and nothing once it is flat
* a larger capacitor pulls the gate down too hard when ready rises below 0.8 V of vout,
* and 7 pF overshoots by 23 mV slow and cold at 1.32 V
xramp_cap vin ramp cap_cmim w=57.7u l=57.7u
xramp_diode ramp ramp vss vss sg13_lv_nmos w=1u l=0.5u
xramp_mirror ramp_drain ramp vss vss sg13_lv_nmos w=1u l=0.5u m=8
xramp_switch feed ready ramp_drain vss sg13_lv_nmos w=2u l=0.13u
* the weak pull-up drains the leakage of the nmos mirror, which the pmos mirror would
* otherwise multiply into several microamps of tail when fast and hot
xramp_bleed feed vss vin vin sg13_lv_pmos w=0.15u l=4u
xramp_pdiode feed feed vin vin sg13_lv_pmos w=2u l=0.5u
xramp_out nboost feed vin vin sg13_lv_pmos w=2u l=0.5u m=8
.ends
