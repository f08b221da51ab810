hutch-vreg model characterisation, dividers
.include header.spice
.include cells.spice

vsupply vin 0 {vdd}
vout vout 0 0.8
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
xfeedback vin 0 vout fb trim0 trim1 trim2 trim3 trim4 feedback_divider
ven en 0 {vdd}
xcal 0 vout tap en cal_divider
itap 0 tap 0

.control
set num_threads=1

* feedback divider at both ends of the code, calibration string off
alter ven dc=0
op
let ratio = v(fb)/0.8
echo "zero ratio $&ratio"
let current = -i(vout)
echo "zero current $&current"
foreach bit vtrim0 vtrim1 vtrim2 vtrim3 vtrim4
  alter $bit dc=$&v(vin)
end
op
let ratio = v(fb)/0.8
echo "full ratio $&ratio"

* calibration tap and its source resistance
alter ven dc=$&v(vin)
op
let tap_ratio = v(tap)/0.8
set tap_open = "$&v(tap)"
echo "all cal_ratio $&tap_ratio"
alter itap dc=1u
op
let r_tap = (v(tap) - $tap_open)/1u
echo "all r_tap $&r_tap"
.endc
.end
