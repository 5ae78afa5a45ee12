thdac block: transfer over all codes, full-scale current and settling after a code step

* SUPPLIES AND BIAS
* The DAC has its own supply source, so its current is measured apart from the bias tree.
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
iref vdd_bias iref 10u
cpad_iref iref 0 1p
xbias iref nb1 pb1 nb2 nbs pb3 nb3 pb4 vdd_bias 0 bias

* CODE DRIVERS
* The sweep below sets the DC levels code by code. The transient steps code 5 to 10
* at 500 ns with 100 ps edges, through 1 kOhm as from a logic cell.
vbit0 drive0 0 dc 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
vbit1 drive1 0 dc 0 pwl(0 0 500n 0 500.1n {vdd})
vbit2 drive2 0 dc 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
vbit3 drive3 0 dc 0 pwl(0 0 500n 0 500.1n {vdd})
vbit4 drive4 0 dc 0
vbit5 drive5 0 dc 0
rdrive0 drive0 code0 1k
rdrive1 drive1 code1 1k
rdrive2 drive2 code2 1k
rdrive3 drive3 code3 1k
rdrive4 drive4 code4 1k
rdrive5 drive5 code5 1k

xdac code5 code4 code3 code2 code1 code0 vth vdd 0 pb3 nb3 thdac

* DISCRIMINATOR INPUT
* the vth side of the PMOS pair, with its share of the tail current
itail vdd_bias tail 10u
xpair 0 vth tail vdd_bias sg13_lv_pmos w=4u l=0.5u

.save v(vth) v(vdd) i(vsupply)

.control
* TRANSFER
* one operating point per code, kept in the const plot
* Each op goes straight to gmin stepping. Newton from zero drives the bias nodes to NaN
* at every code, and a dc sweep over the codes gains nothing, as Newton from the last
* code fails at most bit flips.
option noopiter
op
let supply_now = v(vdd)
set supply_level = $&supply_now
setplot const
let vth_code = vector(64)
let supply_code = vector(64)
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))) * $supply_level
    alter vbit$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.vth_code[code] = v(vth)
  let const.supply_code[code] = -i(vsupply)
  let code = code + 1
end
setplot const

let lsb = (vth_code[63] - vth_code[0]) / 63
let steps = vth_code[1,63] - vth_code[0,62]
let dnl = abs(steps / lsb - 1)
let zero_mv = vth_code[0] * 1e3
let lsb_mv = lsb * 1e3
let dnl_lsb = vecmax(dnl)
let code5_mv = vth_code[5] * 1e3
let supply_ua = supply_code[63] * 1e6
let supply_code0_ua = supply_code[0] * 1e6

* SMALLEST STEP
* the upper code of the smallest step is printed with it
let min_step_mv = vecmin(steps) * 1e3
let min_step_code = 1
let index = 0
while index < 63
  if steps[index] * 1e3 <= min_step_mv
    let min_step_code = index + 1
  end
  let index = index + 1
end
echo "thdac_zero_mv = $&zero_mv"
echo "thdac_lsb_mv = $&lsb_mv"
echo "thdac_dnl_lsb = $&dnl_lsb"
echo "thdac_code5_mv = $&code5_mv"
echo "thdac_supply_ua = $&supply_ua"
echo "thdac_supply_code0_ua = $&supply_code0_ua"
echo "thdac_min_step_mv = $&min_step_mv"
echo "thdac_min_step_code = $&min_step_code"

* TRANSFER FILE
setplot new
let code = vector(64)
let vth = const.vth_code
setscale code
set wr_singlescale
set wr_vecnames
wrdata thdac_transfer.txt vth

* CODE STEP
* settled once vth stays within 1 mV of its final value
* The settling time is read at a step, and the steps after the code step follow the steps
* before it, so the 0.5 ns step holds from the start to 600 ns. Past 600 ns vth has settled,
* and nostepsizelimit, read again at the resume, lets the step grow to a fiftieth of the run.
* The stop prints a stale iteration-limit message left by gmin stepping in the operating
* point, and the run goes on.
* The transfer sweep leaves the two upper bits at code 63's level, so they are cleared for
* the step from code 5 to 10.
alter vbit4 dc = 0
alter vbit5 dc = 0
stop when time > 600n
tran 0.5n 1.5u
set nostepsizelimit
delete all
resume
let last = length(time) - 1
let outside = abs(v(vth) - v(vth)[last]) gt 1m
let settle_ns = (vecmax(time * outside) - 500n) * 1e9
echo "thdac_settle_ns = $&settle_ns"
.endc

.end
