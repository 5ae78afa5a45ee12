lewrgc 1 p.e.-equivalent test charge, tp level against the 1 p.e. peak at vt
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

.param start=20n fire_amplitude=2 inject_high=0 tp_level=20m
.csparam start={start}
.csparam supply={vdd}

vdd vdd 0 {vdd}
* tester's inject line, 1 ns edge
vinject inject_drive 0 pwl(0 0 {start} 0 {start+1n} {inject_high})
xtester in hit inject_drive vdd tester tp_level={tp_level}
* 200 fC avalanche, 50 ps edges and top
vfire fire 0 pwl(0 0 {start} 0 {start+50p} {fire_amplitude} {start+100p} {fire_amplitude} {start+150p} 0)
xsipm in 0 fire sipm csipm=35p

.control
* Vectors made before the first analysis stay visible in every later plot
let peak_pe = 0
let peak_low = 0
let peak_high = 0
let peak_estimate = 0
let level_estimate = 0
let before = start - 1n
let after = start + 50n

save xtester.xchannel.xfrontend.vt

* 1 P.E. FROM THE SIPM
tran 50p 70n
meas tran base find v(xtester.xchannel.xfrontend.vt) at=$&before
meas tran top max v(xtester.xchannel.xfrontend.vt) from=$&start to=$&after
let peak_pe = top - base

* INJECTIONS AT 20 AND 40 MV
alterparam fire_amplitude = 0
alterparam inject_high = $&supply
alterparam tp_level = 20m
reset
tran 50p 70n
meas tran base find v(xtester.xchannel.xfrontend.vt) at=$&before
meas tran top max v(xtester.xchannel.xfrontend.vt) from=$&start to=$&after
let peak_low = top - base

alterparam tp_level = 40m
reset
tran 50p 70n
meas tran base find v(xtester.xchannel.xfrontend.vt) at=$&before
meas tran top max v(xtester.xchannel.xfrontend.vt) from=$&start to=$&after
let peak_high = top - base

* INJECTION AT THE ESTIMATE
let level_estimate = 20m + (peak_pe - peak_low) * 20m / (peak_high - peak_low)
alterparam tp_level = $&level_estimate
reset
tran 50p 70n
meas tran base find v(xtester.xchannel.xfrontend.vt) at=$&before
meas tran top max v(xtester.xchannel.xfrontend.vt) from=$&start to=$&after
let peak_estimate = top - base

* INTERPOLATION
* with the first level on the far side of the 1 p.e. peak
let level_other = 20m
let peak_other = peak_low
if peak_estimate lt peak_pe
  let level_other = 40m
  let peak_other = peak_high
end
let slope = (peak_other - peak_estimate) / (level_other - level_estimate)
let vtp_1pe_mv = 1e3 * (level_estimate + (peak_pe - peak_estimate) / slope)
let sensitivity_pct_per_mv = 100 * slope * 1e-3 / peak_pe
let peak_pe_mv = 1e3 * peak_pe
let peak_tp20_mv = 1e3 * peak_low
let peak_tp40_mv = 1e3 * peak_high
let estimate_offset_mv = 1e3 * (peak_estimate - peak_pe)
echo "vtp_1pe_mv = $&vtp_1pe_mv"
echo "sensitivity_pct_per_mv = $&sensitivity_pct_per_mv"
echo "peak_pe_mv = $&peak_pe_mv"
echo "peak_tp20_mv = $&peak_tp20_mv"
echo "peak_tp40_mv = $&peak_tp40_mv"
echo "estimate_offset_mv = $&estimate_offset_mv"
.endc
.end
