lewrgc input clamp, a 511 keV LYSO pulse on the 35 pF SiPM
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester
vidle fire 0 0
xsipm in 0 fire sipm csipm=35p

* LYSO PULSE
* 4000 p.e. (800 pC) with a 40 ns decay, drawn from the cathode by the whole array
ilyso in 0 exp(0 20m 100n 1n 101n 40n)

.control
save v(in) v(xtester.xchannel.xfrontend.out)
tran 50p 400n
meas tran in_min min v(in) from=100n to=400n
meas tran out_min min v(xtester.xchannel.xfrontend.out) from=100n to=400n
let in_min_mv = 1e3 * in_min
let out_min_mv = 1e3 * out_min
echo "in_min_mv = $&in_min_mv"
echo "out_min_mv = $&out_min_mv"
.endc
.end
