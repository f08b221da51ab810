hutch-vreg calibration comparator, decisions 3 mV either side of 0.75 V
.include ../ip/comparator.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* supply and reference
vsupply vin 0 {vdd}
vreference reference 0 0.75
rreference reference inn 10k

* input 3 mV below, above, below and above the reference, one level for each decision
* and each step 50 ns after a falling clock edge, so that every decision after the
* first follows one the other way
vinput drive 0 pwl(0 0.747 1.05u 0.747 1.06u 0.753 2.05u 0.753 2.06u 0.747 3.05u 0.747 3.06u 0.753)
rinput drive inp 10k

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
save v(out) v(vin)
tran 1u 4.1u 0 100n
let high = 0.75*v(vin)[0]
let low = 0.25*v(vin)[0]

* out at each falling clock edge, where the decision is settled
* a measure that fails keeps its old value, so each read starts below any level
let read1 = -1
let read2 = -1
let read3 = -1
let read4 = -1
meas tran read1 find v(out) at=1u
meas tran read2 find v(out) at=2u
meas tran read3 find v(out) at=3u
meas tran read4 find v(out) at=4u

* a level between the rails counts as wrong
let taken = (read1 ge 0) + (read2 ge 0) + (read3 ge 0) + (read4 ge 0)
let wrong_decisions = (read1 gt low) + (read2 lt high) + (read3 gt low) + (read4 lt high)
if taken = 4
  print wrong_decisions
else
  echo "only $&taken of 4 reads of out were taken"
end
.endc
.end
