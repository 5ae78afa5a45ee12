lewrgc output servo kicked by a 1 uA step of input current, SiPM removed and 35 pF
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vidle idle 0 0

* STEPS
* 1 uA into in with a 10 ns edge, as a change of dark current would move it. The servo
* takes the step from out, so any slow mode of the servo and the regulation loop rings on vfb.
xnone in_none hit_none 0 vdd tester
istep_none 0 in_none pwl(0 0 10u 0 10.01u 1u)
xsipm in_sipm hit_sipm 0 vdd tester
xarray in_sipm 0 idle sipm csipm=35p
istep_sipm 0 in_sipm pwl(0 0 10u 0 10.01u 1u)

.control
save v(xnone.xchannel.vfb) v(xsipm.xchannel.vfb)
tran 2n 30u
meas tran vfb_none_base find v(xnone.xchannel.vfb) at=9.9u
meas tran vfb_none_end find v(xnone.xchannel.vfb) at=30u
meas tran vfb_sipm_base find v(xsipm.xchannel.vfb) at=9.9u
meas tran vfb_sipm_end find v(xsipm.xchannel.vfb) at=30u
let step_none_mv = 1e3 * (vfb_none_end - vfb_none_base)
let step_sipm_mv = 1e3 * (vfb_sipm_end - vfb_sipm_base)
echo "vfb_step_none_mv = $&step_none_mv"
echo "vfb_step_sipm_mv = $&step_sipm_mv"
set wr_singlescale
set wr_vecnames
wrdata servo_kick.txt v(xnone.xchannel.vfb) v(xsipm.xchannel.vfb)
.endc
.end
