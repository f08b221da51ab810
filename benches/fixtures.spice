* 500 pF of cap_cmim in ten plates
.subckt output_load vout vss
xplate0 vout vss cap_cmim w=182.6u l=182.6u
xplate1 vout vss cap_cmim w=182.6u l=182.6u
xplate2 vout vss cap_cmim w=182.6u l=182.6u
xplate3 vout vss cap_cmim w=182.6u l=182.6u
xplate4 vout vss cap_cmim w=182.6u l=182.6u
xplate5 vout vss cap_cmim w=182.6u l=182.6u
xplate6 vout vss cap_cmim w=182.6u l=182.6u
xplate7 vout vss cap_cmim w=182.6u l=182.6u
xplate8 vout vss cap_cmim w=182.6u l=182.6u
xplate9 vout vss cap_cmim w=182.6u l=182.6u
.ends

* trim code 16 and calibration idle, through 1 kOhm
.subckt code16 high vss trim0 trim1 trim2 trim3 trim4 cal_en cal_clk
rtrim4 high trim4 1k
rtrim3 vss trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
rcal_en vss cal_en 1k
rcal_clk vss cal_clk 1k
.ends
