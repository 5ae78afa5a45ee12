lewrgc change of the large-SiPM setting with the SiPM idle
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* The large setting's own code with the 320 pF array; its peak is about 32 mV at tt.
.param csipm=320p code=4
.param on_at=5u off_at=30u stop_at=55u
.csparam on_at={on_at}
.csparam off_at={off_at}
.csparam stop_at={stop_at}
.csparam half_supply={vdd/2}

vdd vdd 0 {vdd}
xpins tp inject code5 code4 code3 code2 code1 code0 iref 0 vdd large_static tester_pins code={code}
xchannel in tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 large channel
xpad in vdd 0 inpad
vidle fire 0 0
xsipm in 0 fire sipm csipm={csipm}

* SETTING BIT
* Written as a register output would drive it: on at on_at, off at off_at, 1 ns edges
vlarge large_drive 0 pwl(0 0 {on_at} 0 {on_at + 1n} {vdd} {off_at} {vdd} {off_at + 1n} 0)
rlarge large_drive large 1k

* ONE-SHOT AT REST
* The operating point can hold the one-shot's width timer at its unstable balance, and the
* first disturbance then fires it. The transient starts armed instead, as after power-up.
.ic v(xchannel.xfrontend.xdisc.xopen.width)={vdd}

.control
save in hit xchannel.xfrontend.out xchannel.xfrontend.vt xchannel.xfrontend.vth

* STEPS
* 10 ns steps for 3 us from each change, where the channel moves and may fire, and free
* steps in between. ngspice reads the step limit again at each resume.
let fine_on = on_at + 3u
let fine_off = off_at + 3u
stop when time > $&fine_on
tran 10n $&stop_at
set nostepsizelimit
delete all
stop when time > $&off_at
resume
unset nostepsizelimit
delete all
stop when time > $&fine_off
resume
set nostepsizelimit
delete all
resume

* SETTLING
* After each change the channel has settled once vt stays within 1 mV, a quarter of an LSB,
* and in, out and vth within 10 mV, as after start-up, of their levels over the last
* microsecond before the next change.
let before_off = off_at - 1u
let before_stop = stop_at - 1u
let vt = v(xchannel.xfrontend.vt)
let out = v(xchannel.xfrontend.out)
let vth = v(xchannel.xfrontend.vth)
meas tran in_large avg v(in) from=$&before_off to=$&off_at
meas tran out_large avg out from=$&before_off to=$&off_at
meas tran vt_large avg vt from=$&before_off to=$&off_at
meas tran vth_large avg vth from=$&before_off to=$&off_at
meas tran in_default avg v(in) from=$&before_stop to=$&stop_at
meas tran out_default avg out from=$&before_stop to=$&stop_at
meas tran vt_default avg vt from=$&before_stop to=$&stop_at
meas tran vth_default avg vth from=$&before_stop to=$&stop_at
let after_on = time ge on_at and time lt off_at
let after_off = time ge off_at
let outside_large = (abs(vt - vt_large) gt 1m) or (abs(v(in) - in_large) gt 10m)
+ or (abs(out - out_large) gt 10m) or (abs(vth - vth_large) gt 10m)
let outside_default = (abs(vt - vt_default) gt 1m) or (abs(v(in) - in_default) gt 10m)
+ or (abs(out - out_default) gt 10m) or (abs(vth - vth_default) gt 10m)
let settle_on_us = 1e6 * (vecmax(outside_large * after_on * time) - on_at)
let settle_off_us = 1e6 * (vecmax(outside_default * after_off * time) - off_at)
if settle_on_us lt 0
  let settle_on_us = 0
end
if settle_off_us lt 0
  let settle_off_us = 0
end
let settle_us = max(settle_on_us, settle_off_us)

* HITS
* Rising edges of hit while the channel settles and after, for each change
let high = v(hit) gt half_supply
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let edge_time = time[1,points-1]
let settled_on = on_at + 1e-6 * settle_on_us
let settled_off = off_at + 1e-6 * settle_off_us
let settling = ((edge_time ge on_at) and (edge_time le settled_on))
+ or ((edge_time ge off_at) and (edge_time le settled_off))
let settled = ((edge_time gt settled_on) and (edge_time lt off_at)) or (edge_time gt settled_off)
let settling_hits = floor(mean(rising * settling) * (points - 1) + 0.5)
let settled_hits = floor(mean(rising * settled) * (points - 1) + 0.5)

* LEVELS
let vt_shift_mv = 1e3 * (vt_large - vt_default)
let in_shift_mv = 1e3 * (in_large - in_default)

echo "settle_on_us = $&settle_on_us"
echo "settle_off_us = $&settle_off_us"
echo "settle_us = $&settle_us"
echo "settling_hits = $&settling_hits"
echo "settled_hits = $&settled_hits"
echo "vt_shift_mv = $&vt_shift_mv"
echo "in_shift_mv = $&in_shift_mv"
.endc
.end
