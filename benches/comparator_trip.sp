hutch-vreg calibration comparator, trip points and hysteresis at 0.75 V
.include ../ip/comparator.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* supply and reference
vsupply vin 0 {vdd}
vreference reference 0 0.75
rreference reference inn 10k

* input, a centre level plus a ramp of 0.25 mV for each decision, and the first
* decision is taken 8 mV away to set the output state
vcentre centre 0 0.75
vshape shape 0 pwl(0 -8m 1u -8m 1.001u 0 33u 8m)
eramp ramp centre shape 0 1
rramp ramp inp 10k

* enable, and a 1 MHz clock with the edges of a logic buffer, rising at 0.5 us and every 1 us after
ven enable 0 {vdd}
ren enable en 1k
vclock clk 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 0.4999u 1u)

* two idle pulses put breakpoints from 10 ps to 0.6 ns after every clock edge.
* Without them the solver can step across an edge in one go and settle the
* latch on a decision that the input did not make
vpin1 pin1 0 pulse(0 1 0.5u 10p 10p 30p 0.5u)
vpin2 pin2 0 pulse(0 1 0.5001u 0.1n 0.1n 0.3n 0.5u)

* tail bias, one base unit at 1 uA
ibias vin nbias 1u
xbiasdiode nbias nbias 0 0 sg13_lv_nmos w=1u l=2u

xcomparator vin 0 inp inn clk en nbias out comparator
cw_inp inp 0 15f
cw_inn inn 0 15f
cw_out out 0 5f

.control
set num_threads=1

* input that balances the preamp, with the ramp taken out
alter eramp gain = 0
dc vcentre 0.735 0.765 0.1m
let unbalance = v(xcomparator.pre_a) - v(xcomparator.pre_b)
meas dc balance when unbalance=0
let balance_mv = (balance - 0.75)*1e3
let start = balance - 3.25m
alter vcentre dc = start
alter eramp gain = 1

* out is read once a cycle, at each falling clock edge, so that only settled
* decisions count. Between two readings the halfway crossing falls on the
* rising edge that decided, and the input is read just ahead of that edge

* rising trip, from 3.25 mV below the balance up to 4.75 mV above it
save v(out) v(inp) v(vin)
tran 1u 33u 0 100n
let half = 0.5*v(vin)[0]
linearize v(out)
meas tran rise_edge when v(out)=tran1.half rise=1 from=1u to=33u
setplot tran1
let rise_read = tran2.rise_edge - 10n
meas tran trip_up find v(inp) at=$&rise_read

* falling trip, from 0.5 mV above the rising trip down 5 mV
let start = trip_up + 0.5m
alter vcentre dc = start
alter eramp gain = -1
tran 1u 21u 0 100n
linearize v(out)
meas tran fall_edge when v(out)=tran1.half fall=1 from=1u to=21u
setplot tran3
let fall_read = tran4.fall_edge - 10n
meas tran trip_down find v(inp) at=$&fall_read

let offset_mv = ((tran1.trip_up + trip_down)/2 - 0.75)*1e3
let hysteresis_mv = (tran1.trip_up - trip_down)*1e3
let balance_mv = dc1.balance_mv
print offset_mv hysteresis_mv balance_mv
.endc
.end
