.subckt comparator vin vss inp inn clk en nbias out

* first stage tail, six units on nbias
xmt1 tail1 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt2 tail1 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt3 tail1 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt4 tail1 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt5 tail1 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt6 tail1 nbias vss vss sg13_lv_nmos w=1u l=2u
xmen1 common1 en tail1 vss sg13_lv_nmos w=2u l=0.13u

* first stage pair and loads
* the pair source sits near 0.5 V with the input at 0.75 V, so the drop is
* kept near 0.28 V and the gain is split over two stages to stay above 10
* each half is two units of two fingers, drawn abba
xmia1 mid_a inp common1 vss sg13_lv_nmos w=20u l=2u ng=2
xmia2 mid_a inp common1 vss sg13_lv_nmos w=20u l=2u ng=2
xmib1 mid_b inn common1 vss sg13_lv_nmos w=20u l=2u ng=2
xmib2 mid_b inn common1 vss sg13_lv_nmos w=20u l=2u ng=2
* 360 um each, in segments of 60 um interleaved abba
xrla1 vin first_a1 vss rppd w=1u l=60u
xrla2 first_a1 first_a2 vss rppd w=1u l=60u
xrla3 first_a2 first_a3 vss rppd w=1u l=60u
xrla4 first_a3 first_a4 vss rppd w=1u l=60u
xrla5 first_a4 first_a5 vss rppd w=1u l=60u
xrla6 first_a5 mid_a vss rppd w=1u l=60u
xrlb1 vin first_b1 vss rppd w=1u l=60u
xrlb2 first_b1 first_b2 vss rppd w=1u l=60u
xrlb3 first_b2 first_b3 vss rppd w=1u l=60u
xrlb4 first_b3 first_b4 vss rppd w=1u l=60u
xrlb5 first_b4 first_b5 vss rppd w=1u l=60u
xrlb6 first_b5 mid_b vss rppd w=1u l=60u

* second stage tail, four units on nbias
xmt7 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt8 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt9 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt10 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xmen2 common2 en tail2 vss sg13_lv_nmos w=2u l=0.13u

* second stage pair and loads
* 40 um2, its offset is divided by the first stage gain
xmsa1 pre_b mid_a common2 vss sg13_lv_nmos w=10u l=2u ng=2
xmsa2 pre_b mid_a common2 vss sg13_lv_nmos w=10u l=2u ng=2
xmsb1 pre_a mid_b common2 vss sg13_lv_nmos w=10u l=2u ng=2
xmsb2 pre_a mid_b common2 vss sg13_lv_nmos w=10u l=2u ng=2
* 480 um each, in segments of 60 um interleaved abba
xrsa1 vin second_a1 vss rppd w=1u l=60u
xrsa2 second_a1 second_a2 vss rppd w=1u l=60u
xrsa3 second_a2 second_a3 vss rppd w=1u l=60u
xrsa4 second_a3 second_a4 vss rppd w=1u l=60u
xrsa5 second_a4 second_a5 vss rppd w=1u l=60u
xrsa6 second_a5 second_a6 vss rppd w=1u l=60u
xrsa7 second_a6 second_a7 vss rppd w=1u l=60u
xrsa8 second_a7 pre_b vss rppd w=1u l=60u
xrsb1 vin second_b1 vss rppd w=1u l=60u
xrsb2 second_b1 second_b2 vss rppd w=1u l=60u
xrsb3 second_b2 second_b3 vss rppd w=1u l=60u
xrsb4 second_b3 second_b4 vss rppd w=1u l=60u
xrsb5 second_b4 second_b5 vss rppd w=1u l=60u
xrsb6 second_b5 second_b6 vss rppd w=1u l=60u
xrsb7 second_b6 second_b7 vss rppd w=1u l=60u
xrsb8 second_b7 pre_a vss rppd w=1u l=60u

* strongarm latch
* en in the foot keeps slow clock edges from drawing current when off
xmclk foot clk foot_en vss sg13_lv_nmos w=4u l=0.13u ng=2
xmfen foot_en en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* pre_b drives the side that falls when inp is above inn, and
* 2 um2 is enough once the offset is divided by the preamp gain
xmla side_a pre_a foot vss sg13_lv_nmos w=4u l=0.5u
xmlb side_b pre_b foot vss sg13_lv_nmos w=4u l=0.5u
xmna latch_a latch_b side_a vss sg13_lv_nmos w=1u l=0.13u
xmnb latch_b latch_a side_b vss sg13_lv_nmos w=1u l=0.13u
xmpca latch_a latch_b vin vin sg13_lv_pmos w=2u l=0.13u
xmpcb latch_b latch_a vin vin sg13_lv_pmos w=2u l=0.13u

* reset while clk is low
xmra latch_a clk vin vin sg13_lv_pmos w=1u l=0.13u
xmrb latch_b clk vin vin sg13_lv_pmos w=1u l=0.13u
xmrsa side_a clk vin vin sg13_lv_pmos w=1u l=0.13u
xmrsb side_b clk vin vin sg13_lv_pmos w=1u l=0.13u

* equal inverters buffer the latch nodes, because the sr latch's stored
* state loaded them unequally and tilted each decision towards the last one
xmina reset latch_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmipa reset latch_a vin vin sg13_lv_pmos w=1u l=0.13u
xminb set latch_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmipb set latch_b vin vin sg13_lv_pmos w=1u l=0.13u

* sr latch, nor pair
xmsn1 out reset vss vss sg13_lv_nmos w=1u l=0.13u
xmsn2 out out_b vss vss sg13_lv_nmos w=1u l=0.13u
xmsp1 out out_b set_mid vin sg13_lv_pmos w=1u l=0.13u
xmsp2 set_mid reset vin vin sg13_lv_pmos w=1u l=0.13u
xmrn1 out_b set vss vss sg13_lv_nmos w=1u l=0.13u
xmrn2 out_b out vss vss sg13_lv_nmos w=1u l=0.13u
xmrp1 out_b out reset_mid vin sg13_lv_pmos w=1u l=0.13u
xmrp2 reset_mid set vin vin sg13_lv_pmos w=1u l=0.13u
.ends comparator
