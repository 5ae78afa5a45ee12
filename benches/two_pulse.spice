lewrgc two 1 p.e. pulses 1 us apart at codes 2 and 3
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

.param code=2 first=1u spacing=1u with_code2=1
.csparam with_code2={with_code2}
.param second={first + spacing}
.csparam first={first}
.csparam stop={second + 600n}
.csparam half_supply={vdd/2}

* STEP CONTROL
* With the default trtol of 7 the transient takes steps into the one-shot's regenerative edges
* that it cannot recover from, and stops with "timestep too small" in about one run in ten.
.option trtol=1

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester code={code}
xsipm in 0 fire sipm csipm=35p

* PULSES
* 200 fC avalanches, 50 ps edges and top
vfire fire 0 pwl(
+ {first} 0 {first+50p} 2 {first+100p} 2 {first+150p} 0
+ {second} 0 {second+50p} 2 {second+100p} 2 {second+150p} 0)

* ONE-SHOT AT REST
* The operating point can hold the one-shot's width timer at its unstable balance, and the
* first disturbance then fires it. The transient starts armed instead, as after power-up.
.ic v(xtester.xchannel.xfrontend.xdisc.xopen.width)={vdd}

.control
* Vectors made before the first analysis stay visible in every later plot
let hits_code2 = 0
let hits_code3 = 0
let first_end = first + 100n

save hit xtester.xchannel.xfrontend.vt xtester.xchannel.xfrontend.vth

* CODE 2
* Edges from 200 ns on, after any firing of the one-shot at start-up. The mismatch run
* leaves code 2 out, because a sample that rests at its trip point there can stall the
* solver and void the code-3 figure with it.
if with_code2 > 0
  tran 1n $&stop 0 5n
  let high = v(hit) gt half_supply
  let points = length(high)
  let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
  let late = time[1,points-1] ge 200n
  let hits_code2 = floor(mean(rising * late) * (points - 1) + 0.5)
end

* CODE 3
alterparam code = 3
reset
tran 1n $&stop 0 5n
let high = v(hit) gt half_supply
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let late = time[1,points-1] ge 200n
let hits_code3 = floor(mean(rising * late) * (points - 1) + 0.5)

* HEIGHT OVER CODE 3
* tells a pulse too small to fire from a channel that did not rearm
let difference = v(xtester.xchannel.xfrontend.vt) - v(xtester.xchannel.xfrontend.vth)
meas tran pulse_over max difference from=$&first to=$&first_end
let pulse_over_code3_mv = 1e3 * pulse_over

if with_code2 > 0
  echo "hits_code2 = $&hits_code2"
end
echo "hits_code3 = $&hits_code3"
echo "pulse_over_code3_mv = $&pulse_over_code3_mv"
.endc
.end
