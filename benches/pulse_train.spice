lewrgc pulse train, eight 1 p.e. pulses at 600 kHz and 2 us without input
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* TIMING
* first pulse, period, noise half-window and the start of the quiet window
.param first=1u period={1/600k} half_window=100n
.param quiet_start={first + 7*period + 500n} quiet_stop={quiet_start + 2u}
.param noise_step=1n noise_level=0

* SIPM, SETTING AND CODE
* With own_code set, the train runs at the code nearest half the 1 p.e. peak, from a noiseless
* first pulse at code 5, as the large setting with the 320 pF array does.
.param csipm=35p large=0 code=5 own_code=0
.csparam own_code={own_code}
.csparam code={code}
.csparam first={first}
.csparam period={period}
.csparam half_window={half_window}
.csparam quiet_start={quiet_start}
.csparam quiet_stop={quiet_stop}
.csparam noise_step={noise_step}
.csparam half_supply={vdd/2}

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester large_bit={large} code={code}
xsipm in 0 fire sipm csipm={csipm}

* PULSES
* 200 fC avalanches, 50 ps edges and top
vfire fire 0 pwl(
+ {first} 0 {first+50p} 2 {first+100p} 2 {first+150p} 0
+ {first+period} 0 {first+period+50p} 2 {first+period+100p} 2 {first+period+150p} 0
+ {first+2*period} 0 {first+2*period+50p} 2 {first+2*period+100p} 2 {first+2*period+150p} 0
+ {first+3*period} 0 {first+3*period+50p} 2 {first+3*period+100p} 2 {first+3*period+150p} 0
+ {first+4*period} 0 {first+4*period+50p} 2 {first+4*period+100p} 2 {first+4*period+150p} 0
+ {first+5*period} 0 {first+5*period+50p} 2 {first+5*period+100p} 2 {first+5*period+150p} 0
+ {first+6*period} 0 {first+6*period+50p} 2 {first+6*period+100p} 2 {first+6*period+150p} 0
+ {first+7*period} 0 {first+7*period+50p} 2 {first+7*period+100p} 2 {first+7*period+150p} 0)

* CHANNEL NOISE
* Devices are silent in an ngspice transient, so this noise is an estimate: a seeded gaussian
* current into vt, sized below so that vt - vth carries the rms of the .noise run. It goes in
* at vt because R_T and the TIA mirror make their noise there as a current and the conveyor's
* reaches vt through the mirror, so vt's own impedance gives it the right spectrum.
* Gaussian steps held for noise_step, one source a window, in series, each starting at its window.
* Each step is a breakpoint that costs the solver four or five points, so the steps are held
* 1 ns. Their spectrum then falls 3 % by 100 MHz, and vt's own tail lasts 14 ns.
vnoise1 0 noise1 dc 0 ac 1 trrandom(2 {noise_step} {first-half_window} {noise_level} 0)
vnoise2 noise1 noise2 dc 0 trrandom(2 {noise_step} {first+period-half_window} {noise_level} 0)
vnoise3 noise2 noise3 dc 0 trrandom(2 {noise_step} {first+2*period-half_window} {noise_level} 0)
vnoise4 noise3 noise4 dc 0 trrandom(2 {noise_step} {first+3*period-half_window} {noise_level} 0)
vnoise5 noise4 noise5 dc 0 trrandom(2 {noise_step} {first+4*period-half_window} {noise_level} 0)
vnoise6 noise5 noise6 dc 0 trrandom(2 {noise_step} {first+5*period-half_window} {noise_level} 0)
vnoise7 noise6 noise7 dc 0 trrandom(2 {noise_step} {first+6*period-half_window} {noise_level} 0)
vnoise8 noise7 noise8 dc 0 trrandom(2 {noise_step} {first+7*period-half_window} {noise_level} 0)
vnoise9 noise8 noise9 dc 0 trrandom(2 {noise_step} {quiet_start} {noise_level} 0)
* 1 uA per V into vt
gnoise 0 xtester.xchannel.xfrontend.vt noise9 0 1u

* ONE-SHOT AT REST
* The operating point can hold the one-shot's width timer at its unstable balance, and the
* first disturbance then fires it. The transient starts armed instead, as after power-up.
.ic v(xtester.xchannel.xfrontend.xdisc.xopen.width)={vdd}

.control
* Vectors made before the first analysis stay visible in every later plot
let noise_uv = 0
let noise_current_na = 0
let stop_time = 0
let threshold_code = code

* OWN CODE
* The LSB is taken from code 5 over the rest, as in the jitter bench. The step is free until
* 5 ns before the pulse.
if own_code > 0
  save xtester.xchannel.xfrontend.vt xtester.xchannel.xfrontend.vth
  let pulse_end = first + 60n
  let pulse_lead = first - 5n
  set nostepsizelimit
  stop when time > $&pulse_lead
  tran 20p $&pulse_end
  unset nostepsizelimit
  delete all
  resume
  meas tran own_base find v(xtester.xchannel.xfrontend.vt) at=$&pulse_lead
  meas tran own_vth5 find v(xtester.xchannel.xfrontend.vth) at=$&pulse_lead
  meas tran own_peak max v(xtester.xchannel.xfrontend.vt) from=$&first to=$&pulse_end
  let threshold_code = floor(0.5 * (own_peak - own_base) / ((own_vth5 - own_base) / 5) + 0.5)
  alterparam code = $&threshold_code
  reset
end

* NOISE AT THE COMPARATOR INPUT
noise v(xtester.xchannel.xfrontend.vt, xtester.xchannel.xfrontend.vth) vnoise1 dec 20 10k 10g
setplot noise1
let noise_rms = noise2.onoise_total

* SOURCE SIZE
* One-sided density of a held gaussian sequence is 2 sigma^2 step sinc^2(f step)
let impedance_squared = (onoise_spectrum / inoise_spectrum)^2
let x = pi * frequency * noise_step
let shaped = impedance_squared * (sin(x) / x)^2 * frequency
let bandwidth_integral = ln(10) / 20 * mean(shaped) * length(shaped)
let sigma = noise_rms / sqrt(2 * noise_step * bandwidth_integral)
let noise_uv = 1e6 * noise_rms
let noise_current_na = 1e3 * sigma
alterparam noise_level = $&sigma
reset

* PULSE TRAIN
* A trrandom source keeps placing breakpoints once it has started, so each pulse window has
* its own source, stopped at the end of its window by a one-second step of zero amplitude.
* alter names the source without @, because $source[...] would read as a list index.
save hit xtester.xchannel.xfrontend.vt xtester.xchannel.xfrontend.vth
let stop_time = first + half_window
stop when time > $&stop_time
tran 1n $&quiet_stop 0 5n
foreach source vnoise1 vnoise2 vnoise3 vnoise4 vnoise5 vnoise6 vnoise7
  alter $source trrandom = [ 2 1 0 0 0 ]
  delete all
  let stop_time = stop_time + period
  stop when time > $&stop_time
  resume
end
alter vnoise8 trrandom = [ 2 1 0 0 0 ]
delete all
resume

* RISING EDGES OF HIT
let high = v(hit) gt half_supply
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let quiet = time[1,points-1] ge quiet_start
let hits = floor(mean(rising * (1 - quiet)) * (points - 1) + 0.5)
let quiet_hits = floor(mean(rising * quiet) * (points - 1) + 0.5)

* NOISE IN THE QUIET WINDOW
* close to noise_uv when the source is sized right
let difference = v(xtester.xchannel.xfrontend.vt) - v(xtester.xchannel.xfrontend.vth)
let noise_from = quiet_start + 100n
meas tran difference_mean avg difference from=$&noise_from to=$&quiet_stop
let deviation = (difference - difference_mean)^2
meas tran difference_variance avg deviation from=$&noise_from to=$&quiet_stop
let quiet_noise_uv = 1e6 * sqrt(difference_variance)

echo "hits = $&hits"
echo "threshold_code = $&threshold_code"
echo "quiet_hits = $&quiet_hits"
echo "noise_uv = $&noise_uv"
echo "noise_current_na = $&noise_current_na"
echo "quiet_noise_uv = $&quiet_noise_uv"
.endc
.end
