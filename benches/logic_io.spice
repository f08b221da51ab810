.subckt sar_io vin vss clk rst_n cal_out trim0 trim1 trim2 trim3 trim4 cal_en cal_clk done

* input buffers
* the bench clock reaches its bridge without a cell, because a buffer there loaded only the bridge
* and its switching took more than half of the time steps of every transient with the clock running
xrst_in rst_buf rst_n vin vss sg13g2_buf_1
xout_in out_buf cal_out vin vss sg13g2_buf_1

* analog to digital
* the threshold is fixed at half the nominal supply, so rst_n and cal_out read low until vin has ramped past it
aread [%vd(clk vss) %vd(rst_buf vss) %vd(out_buf vss)] [clk_d rst_d out_d] read_bridge
.model read_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* state machine
* ports follow the module's order, vectors msb first
* the delay stands in for a flip-flop's clock-to-output, instead of the 1 ns default
alogic [clk_d rst_d out_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_en_d cal_clk_d done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_trim.vvp"] delay=300p

* digital to analog
adrive [trim4_d trim3_d trim2_d trim1_d trim0_d cal_en_d cal_clk_d done_d]
+ [%vd(trim4_drv vss) %vd(trim3_drv vss) %vd(trim2_drv vss) %vd(trim1_drv vss) %vd(trim0_drv vss)
+ %vd(cal_en_drv vss) %vd(cal_clk_drv vss) %vd(done_drv vss)] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers
xtrim4_out trim4 trim4_drv vin vss sg13g2_buf_2
xtrim3_out trim3 trim3_drv vin vss sg13g2_buf_2
xtrim2_out trim2 trim2_drv vin vss sg13g2_buf_2
xtrim1_out trim1 trim1_drv vin vss sg13g2_buf_2
xtrim0_out trim0 trim0_drv vin vss sg13g2_buf_2
xcal_en_out cal_en cal_en_drv vin vss sg13g2_buf_2
xcal_clk_out cal_clk cal_clk_drv vin vss sg13g2_buf_2
xdone_out done done_drv vin vss sg13g2_buf_2
.ends
