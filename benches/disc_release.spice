lewrgc discriminator trip and release levels in the channel at code 2
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* RAMP INTO VT
* A slow current ramp lifts vt through the code-2 level and back, 1 uA per V into vt and
* about 10 mV on R_T per uA. The release level is read long after hit, so it holds the
* hysteresis left at rest.
.param code=2 ramp_current=2u ramp_start=1u ramp_top=2u ramp_end=3u
.csparam ramp_start={ramp_start}
.csparam stop={ramp_end + 100n}
.csparam rest_from={ramp_start - 200n}
.csparam half_supply={vdd/2}

* STEP CONTROL
* With the default trtol of 7 the transient takes steps into the one-shot's regenerative edges
* that it cannot recover from, and stops with "timestep too small" in about one run in ten.
.option trtol=1

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester code={code}
xsipm in 0 fire sipm csipm=35p
vidle fire 0 0
vramp ramp 0 pwl(0 0 {ramp_start} 0 {ramp_top} {ramp_current * 1e6} {ramp_end} 0)
gramp 0 xtester.xchannel.xfrontend.vt ramp 0 1u

.control
* Vectors made before the first analysis stay visible in every later plot
let vth_code2 = 0
let vt_rest = 0
let trip_offset_mv = 0
let hysteresis_mv = 0
let release_gap_mv = 0
let ramp_hits = 0

save hit xtester.xchannel.xfrontend.vt xtester.xchannel.xfrontend.vth xtester.xchannel.xfrontend.xdisc.xopen.trip

* CODE 2 WITH THE RAMP
tran 1n $&stop 0 5n
let vt = v(xtester.xchannel.xfrontend.vt)
let difference = vt - v(xtester.xchannel.xfrontend.vth)
meas tran rest avg v(xtester.xchannel.xfrontend.vt) from=$&rest_from to=$&ramp_start
meas tran threshold avg v(xtester.xchannel.xfrontend.vth) from=$&rest_from to=$&ramp_start
meas tran up find difference when v(xtester.xchannel.xfrontend.xdisc.xopen.trip)=$&half_supply rise=1 td=$&ramp_start
meas tran down find difference when v(xtester.xchannel.xfrontend.xdisc.xopen.trip)=$&half_supply fall=1 td=$&ramp_start
meas tran release find vt when v(xtester.xchannel.xfrontend.xdisc.xopen.trip)=$&half_supply fall=1 td=$&ramp_start
let high = v(hit) gt half_supply
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let after = time[1,points-1] ge ramp_start
let ramp_hits = floor(mean(rising * after) * (points - 1) + 0.5)
let vth_code2 = threshold
let trip_offset_mv = 1e3 * up
let hysteresis_mv = 1e3 * (up - down)
let release_gap_mv = 1e3 * (release - rest)

* CODE 3 AT REST
alterparam code = 3
alterparam ramp_current = 0
reset
tran 1n $&ramp_start 0 5n
meas tran threshold avg v(xtester.xchannel.xfrontend.vth) from=$&rest_from to=$&ramp_start
let lsb_mv = 1e3 * (threshold - vth_code2)
let release_margin_mv = 2 * lsb_mv - hysteresis_mv

echo "ramp_hits = $&ramp_hits"
echo "trip_offset_mv = $&trip_offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "lsb_mv = $&lsb_mv"
echo "release_margin_mv = $&release_margin_mv"
echo "release_gap_mv = $&release_gap_mv"
.endc
.end
