.subckt ota vin vss fb vref out nbias nboost en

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
xcasc3 n3 casc n3s vss sg13_lv_nmos w=24u l=0.5u ng=2
xdiode3 n3s n3 vss vss sg13_lv_nmos w=24u l=6u ng=2
xcascout out casc outs vss sg13_lv_nmos w=24u l=0.5u ng=2
xsink outs n3 vss vss sg13_lv_nmos w=24u l=6u ng=2
* a quarter of the side current at four times the sink density puts the sink
* drain just above its saturation voltage when fast and hot at 1.08 V
xcascbias casc casc vss vss sg13_lv_nmos w=1.5u l=6u

* pass gate clamp until the supply is ready (en low)
* the loop has no headroom below about 0.9 V of supply, so until then the gate is held
* one diode drop below vin by two pass fingers. The pass current is then about 60 times
* the sink current, above the load, so vout rises with the ramp and does not fall back
xhold out en hold vin sg13_lv_pmos w=8u l=0.13u
xclamp hold hold vin vin sg13_lv_pmos w=16u l=0.13u ng=2

* base tail
xtail tail nbias vss vss sg13_lv_nmos w=1u l=2u

* boost mirror, sense diode and boost tail units
* the diode sits here rather than in the bias core, so both halves are drawn in one array
xsensediode nboost nboost vss vss sg13_lv_nmos w=1u l=0.5u m=60
xboost tail nboost vss vss sg13_lv_nmos w=1u l=0.5u m=60
.ends
