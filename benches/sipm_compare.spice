lewrgc network SiPM against a plain 35 pF capacitor, jitter and 1 p.e. peak
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* NETWORK SIPM
xnetwork in1 hit1 0 vdd tester
xsipm in1 0 fire sipm csipm=35p
vfire fire 0 dc 0 ac 1 pwl(0 0 100n 0 100.05n 2 100.1n 2 100.15n 0)

* PLAIN CAPACITOR
* The same charge as the network gives a held input: a 16 fC spike through Cq and a
* 184 fC tail of 13.9 ns.
xplain in2 hit2 0 vdd tester
cplain in2 0 35p
ispike in2 0 dc 0 ac 1m pwl(0 0 100n 0 100.05n 160u 100.15n 0)
itail in2 0 exp(0 13.24u 100.05n 50p 100.1n 13.9n)

.control
noise v(xnetwork.xchannel.xfrontend.vt) vfire dec 20 10k 10g
setplot noise2
let noise_uv_network = 1e6 * onoise_total
set noise_network = "$&noise_uv_network"
noise v(xplain.xchannel.xfrontend.vt) ispike dec 20 10k 10g
setplot noise4
let noise_uv_plain = 1e6 * onoise_total
set noise_plain = "$&noise_uv_plain"
save v(xnetwork.xchannel.xfrontend.vt) v(xnetwork.xchannel.xfrontend.vth) v(xplain.xchannel.xfrontend.vt)
tran 10p 250n

let vt1 = v(xnetwork.xchannel.xfrontend.vt)
let vt2 = v(xplain.xchannel.xfrontend.vt)
let vth = v(xnetwork.xchannel.xfrontend.vth)
meas tran base1 find vt1 at=99n
meas tran base2 find vt2 at=99n
meas tran level find vth at=99n
meas tran peak1 max vt1 from=100n to=200n
meas tran peak2 max vt2 from=100n to=200n
meas tran t1 when vt1=level rise=1 from=100n
meas tran t2 when vt2=level rise=1 from=100n
let d1 = deriv(vt1)
let d2 = deriv(vt2)
meas tran slew1 find d1 at=t1
meas tran slew2 find d2 at=t2
let network_peak_mv = 1e3 * (peak1 - base1)
let plain_peak_mv = 1e3 * (peak2 - base2)
let network_jitter_ps = $noise_network / (slew1 * 1e-6)
let plain_jitter_ps = $noise_plain / (slew2 * 1e-6)
echo "network_noise_uv = $noise_network"
echo "plain_noise_uv = $noise_plain"
echo "network_peak_mv = $&network_peak_mv"
echo "plain_peak_mv = $&plain_peak_mv"
echo "network_jitter_ps = $&network_jitter_ps"
echo "plain_jitter_ps = $&plain_jitter_ps"
.endc
.end
