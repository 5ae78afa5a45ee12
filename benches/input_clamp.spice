lewrgc input clamp, a 511 keV LYSO pulse on the 35 pF SiPM
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
xcode code5 code4 code3 code2 code1 code0 codeword level={vdd} code=5
xtp tp tplevel
vinject inject_drive 0 0
rinject inject_drive inject 100
xchannel in tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 channel
xpad in vdd 0 inpad
vidle fire 0 0
xsipm in 0 fire sipm csipm=35p

* LYSO PULSE
* 4000 p.e. (800 pC) with a 40 ns decay, drawn from the cathode by the whole array
ilyso in 0 exp(0 20m 100n 1n 101n 40n)

.control
save v(in) v(xchannel.xfrontend.out)
tran 50p 400n
meas tran in_min min v(in) from=100n to=400n
meas tran out_min min v(xchannel.xfrontend.out) from=100n to=400n
let in_min_mv = 1e3 * in_min
let out_min_mv = 1e3 * out_min
echo "in_min_mv = $&in_min_mv"
echo "out_min_mv = $&out_min_mv"
.endc
.end
