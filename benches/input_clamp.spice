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

* RESTING CLAMP LEAK
* One finger of the input clamp (10 um of its 560 um at L = 0.3 um, spice/core.spice) at the
* clamp's own gate, source and drain voltages. Its source follows in through a unity-gain
* source and its drain has a supply of its own, so it takes nothing from the channel; the
* operating point's finger current times the 56 fingers is the clamp's resting current.
eprobe probe_s 0 in 0 1
vprobe probe_d 0 {vdd}
xprobe probe_d xtester.xchannel.xfrontend.xcore.clamp_gate probe_s 0 sg13_lv_nmos w=10u l=0.3u

.control
op
let clamp_leak_ua = -56e6 * i(vprobe)
let in_rest_mv = 1e3 * v(in)
let clamp_gate_mv = 1e3 * v(xtester.xchannel.xfrontend.xcore.clamp_gate)
echo "clamp_leak_ua = $&clamp_leak_ua"
echo "in_rest_mv = $&in_rest_mv"
echo "clamp_gate_mv = $&clamp_gate_mv"

save v(in) v(xtester.xchannel.xfrontend.out)

* STEPS
* 50 ps from 5 ns before the pulse until 100 ns after it, past the lowest in and out at
* every corner, and growing steps through the slow recovery. ngspice reads the step limit
* again at each resume.
set nostepsizelimit
stop when time > 95n
tran 50p 400n
unset nostepsizelimit
delete all
stop when time > 200n
resume
set nostepsizelimit
delete all
resume

meas tran in_min min v(in) from=100n to=400n
meas tran out_min min v(xtester.xchannel.xfrontend.out) from=100n to=400n
let in_min_mv = 1e3 * in_min
let out_min_mv = 1e3 * out_min
echo "in_min_mv = $&in_min_mv"
echo "out_min_mv = $&out_min_mv"
.endc
.end
