* Threshold DAC on its own, for the channel model. scripts/model_scan.py includes this after
* the corner's header and cells. The discriminator's vth input is its load.

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref nb1 pb1 nb2 nbs pb3 nb3 pb4 vdd 0 bias
xdac code5 code4 code3 code2 code1 code0 vth vdd 0 pb3 nb3 thdac
cw_vth vth 0 20f
xdisc vt vth hit vdd 0 pb4 disc
vt vt 0 53m

* CODE BITS
* Logic levels through 1 kOhm, as from the scan register
vbit5 drive5 0 0
vbit4 drive4 0 0
vbit3 drive3 0 0
vbit2 drive2 0 0
vbit1 drive1 0 0
vbit0 drive0 0 0
rbit5 drive5 code5 1k
rbit4 drive4 code4 1k
rbit3 drive3 code3 1k
rbit2 drive2 code2 1k
rbit1 drive1 code1 1k
rbit0 drive0 code0 1k

.control
* BASELINE AND LSB
* Code 0, then code 63, each from its own operating point. Vectors made before the first
* analysis stay visible in every later plot.
let zero = 0
let full = 0
let supply = 0
op
let zero = v(vth)
let supply = v(vdd)
alter vbit5 dc = $&supply
alter vbit4 dc = $&supply
alter vbit3 dc = $&supply
alter vbit2 dc = $&supply
alter vbit1 dc = $&supply
alter vbit0 dc = $&supply
op
let full = v(vth)
let dac_zero_mv = 1e3 * zero
let dac_lsb_mv = 1e3 * (full - zero) / 63
echo "dac_zero_mv = $&dac_zero_mv"
echo "dac_lsb_mv = $&dac_lsb_mv"
.endc
