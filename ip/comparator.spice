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
xmia mid_a inp common1 vss sg13_lv_nmos w=40u l=2u
xmib mid_b inn common1 vss sg13_lv_nmos w=40u l=2u
xrla vin mid_a vss rppd w=1u l=360u
xrlb vin mid_b vss rppd w=1u l=360u

* second stage tail, four units on nbias
xmt7 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt8 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt9 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xmt10 tail2 nbias vss vss sg13_lv_nmos w=1u l=2u
xmen2 common2 en tail2 vss sg13_lv_nmos w=2u l=0.13u

* second stage pair and loads
* 40 um2, its offset is divided by the first stage gain
xmsa pre_b mid_a common2 vss sg13_lv_nmos w=20u l=2u
xmsb pre_a mid_b common2 vss sg13_lv_nmos w=20u l=2u
xrsa vin pre_b vss rppd w=1u l=480u
xrsb vin pre_a vss rppd w=1u l=480u

* strongarm latch
* en in the foot keeps slow clock edges from drawing current when off
xmclk foot clk foot_en vss sg13_lv_nmos w=4u l=0.13u
xmfen foot_en en vss vss sg13_lv_nmos w=4u l=0.13u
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

* sr latch, nand pair
xmsn1 out latch_b set_mid vss sg13_lv_nmos w=1u l=0.13u
xmsn2 set_mid out_b vss vss sg13_lv_nmos w=1u l=0.13u
xmsp1 out latch_b vin vin sg13_lv_pmos w=1u l=0.13u
xmsp2 out out_b vin vin sg13_lv_pmos w=1u l=0.13u
xmrn1 out_b latch_a reset_mid vss sg13_lv_nmos w=1u l=0.13u
xmrn2 reset_mid out vss vss sg13_lv_nmos w=1u l=0.13u
xmrp1 out_b latch_a vin vin sg13_lv_pmos w=1u l=0.13u
xmrp2 out_b out vin vin sg13_lv_pmos w=1u l=0.13u
.ends comparator
