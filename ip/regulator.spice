.include ota.spice
.include adaptive_bias.spice
.include pass_device.spice
.include feedback_divider.spice
.include cal_divider.spice
.include comparator.spice
.include supply_monitor.spice

.subckt regulator vin vss vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out
xloop vin vss vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out fb fb regulator_loop
.ends

* fb is brought out as two ports so the loop-gain bench can break it
.subckt regulator_loop vin vss vout vref trim0 trim1 trim2 trim3 trim4 cal_en cal_clk cal_out fb_divider fb_ota
xota vin vss fb_ota vref gate nbias nboost ready ota
xmonitor vin vss vref nbias nboost ready supply_monitor
xbias vin vss sense nbias nboost adaptive_bias
xpass vin gate vout sense pass_device
xfeedback vin vss vout fb_divider trim0 trim1 trim2 trim3 trim4 feedback_divider
xcal vss vout cal_tap cal_en cal_divider
xcomparator vin vss cal_tap vref cal_clk cal_en nbias cal_out comparator

* estimated wire loads
cw_gate gate vss 60f
cw_vout vout vss 150f
cw_fb fb_ota vss 15f
cw_sense sense vss 20f
cw_nbias nbias vss 30f
cw_nboost nboost vss 20f
cw_tap cal_tap vss 15f
cw_vref vref vss 30f
cw_ready ready vss 10f
.ends
