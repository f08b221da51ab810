hutch-vreg feedback divider, fb ratio at code 16 and the step over all 32 codes
.include ../ip/feedback_divider.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

vsupply vin 0 {vdd}
vout vout 0 0.8

* trim bits decoded from one swept code
vcode code 0 0
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 trim2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 trim3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim4 trim4 0 v = {vdd} * floor((v(code) + 0.5) / 16)

xfeedback vin 0 vout fb trim0 trim1 trim2 trim3 trim4 feedback_divider

.control
set num_threads=1
* the extraction leaves every rppd body as a floating node, and with them the
* operating point of one mismatch sample sat 20 minutes in gmin stepping. 0.1 pS
* from every node to ground keeps the matrix regular and moves the ratio at code 16
* by about 1 ppm.
option rshunt=1e13
save v(fb)
dc vcode 0 31 1

* steps in units of vout/256, positive as the code rises
let lsb = 0.8 / 256
let steps = (v(fb)[0,30] - v(fb)[1,31]) / lsb
let fb_ratio_16_error_pct = 100 * (v(fb)[16] / 0.8 * 16 / 15 - 1)
let fb_step_min = vecmin(steps)
let fb_step_max = vecmax(steps)
print fb_ratio_16_error_pct fb_step_min fb_step_max
.endc
.end
