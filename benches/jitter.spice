lewrgc jitter for 1 p.e., integrated noise at vt over the slew at threshold
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice
.param csipm=35p
* The setting: -1 takes the one made for the SiPM, large for the 320 pF array; 0 or 1 forces it.
.param large=-1
.csparam large_sipm={csipm > 100p ? 1 : 0}

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester large_bit={large < 0 ? (csipm > 100p ? 1 : 0) : large}
xsipm in 0 fire sipm csipm={csipm}
* 200 fC avalanche at 100 ns
vfire fire 0 dc 0 ac 1 pwl(0 0 100n 0 100.05n 2 100.1n 2 100.15n 0)

.control
* NOISE
* Integrated from 10 kHz to 10 GHz at the comparator input, vt less vth, since the DAC and
* R_D add their own noise on vth. Device noise is absent from the transient, so this is an
* estimate: the rms noise over the slew at the crossing.
noise v(xtester.xchannel.xfrontend.vt, xtester.xchannel.xfrontend.vth) vfire dec 20 10k 10g
setplot noise2
let noise_total_uv = 1e6 * onoise_total
set noise_uv = "$&noise_total_uv"
save v(xtester.xchannel.xfrontend.vt) v(xtester.xchannel.xfrontend.vth) v(hit)

* PULSE
* Steps may grow while the channel sits at rest, and keep to 20 ps from 5 ns before the
* avalanche until 50 ns after it, past the peak with either SiPM. ngspice reads the step
* limit again at each resume.
set nostepsizelimit
stop when time > 95n
tran 20p 250n
unset nostepsizelimit
delete all
stop when time > 150n
resume
set nostepsizelimit
delete all
resume

* SLEW AT THRESHOLD
* At 35 pF the threshold is vth at code 5. At 320 pF it is the code nearest half of that
* variant's own peak, with the LSB taken from code 5 over the baseline.
let vt = v(xtester.xchannel.xfrontend.vt)
let vth = v(xtester.xchannel.xfrontend.vth)
meas tran base find vt at=99n
meas tran vth5 find vth at=99n
meas tran peak max vt from=100n to=200n
let amp_mv = 1e3 * (peak - base)
let lsb = (vth5 - base) / 5
let code = 5
if large_sipm > 0
  let code = floor(0.5 * (peak - base) / lsb + 0.5)
end
let level = base + code * lsb
if peak > level
  meas tran tcross when vt=level rise=1 from=100n
  let dvt = deriv(vt)
  meas tran slew find dvt at=tcross
  let slew_mv_per_ns = slew * 1e-6
  let sigma_ps = $noise_uv / slew_mv_per_ns
  echo "sigma_ps = $&sigma_ps"
  echo "slew_mv_per_ns = $&slew_mv_per_ns"
else
  echo "no crossing: the peak stays under the threshold code, so jitter is a missed figure"
end
echo "noise_uv = $noise_uv"
echo "amp_mv = $&amp_mv"
echo "threshold_code = $&code"
.endc
.end
