hutch-vreg model record, load step or train of steps
.include header.spice
.include fixtures.spice
.include card.spice
.include record.spice

vsupply vin 0 {vdd}
vreference reference 0 0.75
rreference reference vref 10k
vhigh high 0 {vdd}
xidle high 0 trim0 trim1 trim2 trim3 trim4 cal_en cal_clk code16
nregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_tap regulator_card
rtap cal_tap 0 1g
xload vout 0 output_load

* load current in mA, pulses from the light load, the first at 20 us
vstep step 0 pulse({light} {heavy} 20u {edge} {edge} {width} {period} {pulses})
bload vout 0 i=1m*v(step)*tanh(v(vout)/0.05)

.tran {record_step} {record_end} 0 {record_step}
.meas tran vout_light find v(vout) at=19u
.meas tran vout_min min v(vout) from=20u to={record_end}
.meas tran vout_max max v(vout) from=20u to={record_end}
.meas tran vout_end avg v(vout) from={0.99 * record_end} to={record_end}
.meas tran vout_mean avg v(vout) from=20u to={record_end}

.control
set num_threads=1
save v(vout)
run
.endc
.end
