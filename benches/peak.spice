lewrgc 1 p.e. peak at vt, one 200 fC avalanche from the 35 pF SiPM
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester
xsipm in 0 fire sipm csipm=35p
* 200 fC avalanche at 100 ns, 50 ps edges and top, as in the pulse train
vfire fire 0 pwl(0 0 100n 0 100.05n 2 100.1n 2 100.15n 0)

.control
* The peak above the resting level of vt, which is what the 0.5 p.e. code is set against.
* A servo railed by a leak into in shows here first: the conveyor's load then takes the
* signal current, and the step at vt shrinks.
save v(xtester.xchannel.xfrontend.vt)

* STEPS
* Steps may grow while the channel rests, and keep to 20 ps from 5 ns before the avalanche
* until 50 ns after it, past the peak at every corner. ngspice reads the step limit again
* at each resume.
set nostepsizelimit
stop when time > 95n
tran 20p 300n
unset nostepsizelimit
delete all
stop when time > 150n
resume
set nostepsizelimit
delete all
resume

meas tran vt_base avg v(xtester.xchannel.xfrontend.vt) from=80n to=100n
meas tran vt_top max v(xtester.xchannel.xfrontend.vt) from=100n to=300n
let peak_mv = 1e3 * (vt_top - vt_base)
let base_mv = 1e3 * vt_base
echo "peak_mv = $&peak_mv"
echo "base_mv = $&base_mv"
.endc
.end
