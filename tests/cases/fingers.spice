* pair, extracted by Magic
.subckt pair vin vss inp inn outp outn
X0 outp inp tail vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X1 tail inp outp vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X2 outn inn tail vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X3 outn inn tail vss sg13_lv_nmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=0.5u pre_layout=0
X4 outp outp vin vin sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0 m=2
X5 vin outp outp vin sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0 m=3
X6 outn outp vin vin sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X7 outp outn vss rppd w=1u l=10u
Cw0 outp outn 1.2e-15
.ends pair
