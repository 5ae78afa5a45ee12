* Test-charge injector on its own, for the channel model. scripts/model_scan.py includes this
* after the corner's header and cells and sets rest, the conveyor's rest level at in.
* in is held there by a source, whose current is the injected charge.

vdd vdd 0 {vdd}
vin in 0 {rest}
xinjector in tp inject vdd 0 injector
vtp tp_drive 0 20m
rtp tp_drive tp 50
* tester's inject line, 1 ns edge through 100 Ohm
vinject inject_drive 0 pwl(0 0 20n 0 21n {vdd})
rinject inject_drive inject 100

.control
* CHARGE AGAINST TP LEVEL
* i(vin) runs from in through the source, so the charge drawn from in is minus its integral.
let charge_20 = 0
foreach level 20m 60m
  alter vtp dc = $level
  tran 5p 40n
  let q = -integ(i(vin))
  meas tran before find q at=19n
  meas tran after find q at=39n
  let delivered = after - before
  if $level eq 20m
    let charge_20 = delivered
  end
end
let c_inj_pf = 1e12 * (delivered - charge_20) / 40m
let q_zero_fc = 1e15 * (charge_20 - 20m * (delivered - charge_20) / 40m)
echo "injector_c_pf = $&c_inj_pf"
echo "injector_q0_fc = $&q_zero_fc"

* DELIVERY TIME
* from the 60 mV run, as a delay and one time constant
let fraction = (q - before) / delivered
meas tran t10 when fraction=0.1 rise=1
meas tran t50 when fraction=0.5 rise=1
meas tran t90 when fraction=0.9 rise=1
let tau_ns = 1e9 * (t90 - t10) / ln(9)
let delay_ns = 1e9 * (t50 - 20n) - tau_ns * ln(2)
echo "injector_tau_ns = $&tau_ns"
echo "injector_delay_ns = $&delay_ns"
.endc
