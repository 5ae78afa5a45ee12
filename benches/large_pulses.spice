lewrgc recovery after 100 p.e. and after a 511 keV LYSO pulse
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester
xsipm in 0 fire sipm csipm=35p

* EVENTS
* 1 p.e. alone at 0.2 us, 100 p.e. at 1 us, 1 p.e. at 2.5 us, LYSO at 3.5 us, 1 p.e. at 5 us
vfire fire 0 pwl(0 0
+ 200n 0 200.05n 2 200.1n 2 200.15n 0
+ 1000n 0 1000.05n 200 1000.1n 200 1000.15n 0
+ 2500n 0 2500.05n 2 2500.1n 2 2500.15n 0
+ 5000n 0 5000.05n 2 5000.1n 2 5000.15n 0)
* 4000 p.e. (800 pC) with a 40 ns decay, drawn from the cathode by the whole array
ilyso in 0 exp(0 20m 3500n 1n 3501n 40n)

* ONE-SHOT AT REST
* The operating point can hold the one-shot's width timer at its unstable balance, and the
* first disturbance then fires it. The transient starts armed instead, as after power-up.
.ic v(xtester.xchannel.xfrontend.xdisc.xopen.width)={vdd}

.control
save v(in) v(hit) v(xtester.xchannel.xfrontend.out)
tran 20p 5.3u
meas tran in_min_100pe min v(in) from=1000n to=2400n
meas tran in_min_lyso min v(in) from=3500n to=4900n
meas tran hit_ref when v(hit)=0.6 rise=1 from=200n to=300n
meas tran hit_after_100pe when v(hit)=0.6 rise=1 from=2500n to=2600n
meas tran hit_after_lyso when v(hit)=0.6 rise=1 from=5000n to=5100n
let delay_ref_ns = (hit_ref - 200n) * 1e9
let delay_after_100pe_ns = (hit_after_100pe - 2500n) * 1e9
let delay_after_lyso_ns = (hit_after_lyso - 5000n) * 1e9
let in_min_100pe_mv = in_min_100pe * 1e3
let in_min_lyso_mv = in_min_lyso * 1e3
echo "in_min_100pe_mv = $&in_min_100pe_mv"
echo "in_min_lyso_mv = $&in_min_lyso_mv"
echo "delay_ref_ns = $&delay_ref_ns"
echo "delay_after_100pe_ns = $&delay_after_100pe_ns"
echo "delay_after_lyso_ns = $&delay_after_lyso_ns"
.endc
.end
