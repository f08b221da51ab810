.subckt ota vin vss fb vref out nbias nboost

* input pair, weak inversion
xinp p1 fb tail vss sg13_lv_nmos w=32u l=0.5u ng=4
xinn p2 vref tail vss sg13_lv_nmos w=32u l=0.5u ng=4

* pmos loads and mirrors
* wide loads keep vsg low, so the pair leaves triode early in the supply ramp
xload1 p1 p1 vin vin sg13_lv_pmos w=128u l=1u ng=16
xmirror1 out p1 vin vin sg13_lv_pmos w=128u l=1u ng=16
xload2 p2 p2 vin vin sg13_lv_pmos w=128u l=1u ng=16
xmirror2 n3 p2 vin vin sg13_lv_pmos w=128u l=1u ng=16
xmirror3 casc p2 vin vin sg13_lv_pmos w=32u l=1u ng=4

* cascoded nmos mirror to the output
xcasc3 n3 casc n3s vss sg13_lv_nmos w=12u l=0.5u
xdiode3 n3s n3 vss vss sg13_lv_nmos w=8u l=6u
xcascout out casc outs vss sg13_lv_nmos w=12u l=0.5u
xsink outs n3 vss vss sg13_lv_nmos w=8u l=6u
* a quarter of the side current at 2.7 times the sink density keeps the sink saturated
xcascbias casc casc vss vss sg13_lv_nmos w=0.75u l=6u

* base tail
xtail tail nbias vss vss sg13_lv_nmos w=1u l=2u

* boost tail, matched to the sense diode
xboost tail nboost vss vss sg13_lv_nmos w=1u l=0.5u m=60
.ends
