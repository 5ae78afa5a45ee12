lewrgc main curves for the datasheet: 1 p.e. pulse, time walk, jitter over codes, input impedance and regulation loop gain
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vidle idle 0 0

* 1 P.E. FROM THE 35 PF SIPM
xpulse in1 hit_pe1 0 vdd tester
xsipm1 in1 0 fire sipm csipm=35p
vfire fire 0 dc 0 ac 1 pwl(0 0 100n 0 100.05n 2 100.1n 2 100.15n 0)

* TIME WALK
* 2 to 20 p.e. at the same moment, each on a channel of its own
xpe2 in_pe2 hit_pe2 0 vdd tester
xsipm_pe2 in_pe2 0 fire_pe2 sipm csipm=35p
efire_pe2 fire_pe2 0 fire 0 2
xpe3 in_pe3 hit_pe3 0 vdd tester
xsipm_pe3 in_pe3 0 fire_pe3 sipm csipm=35p
efire_pe3 fire_pe3 0 fire 0 3
xpe5 in_pe5 hit_pe5 0 vdd tester
xsipm_pe5 in_pe5 0 fire_pe5 sipm csipm=35p
efire_pe5 fire_pe5 0 fire 0 5
xpe10 in_pe10 hit_pe10 0 vdd tester
xsipm_pe10 in_pe10 0 fire_pe10 sipm csipm=35p
efire_pe10 fire_pe10 0 fire 0 10
xpe20 in_pe20 hit_pe20 0 vdd tester
xsipm_pe20 in_pe20 0 fire_pe20 sipm csipm=35p
efire_pe20 fire_pe20 0 fire 0 20

* INPUT IMPEDANCE, SIPM REMOVED
xzin in2 hit2 0 vdd tester
itest 0 in2 dc 0 ac 1

* REGULATION LOOP, 35 PF SIPM
* opened at sense, so the frontend takes the tester's pins without the channel
xpins3 tp3 inject3 code5 code4 code3 code2 code1 code0 iref3 0 vdd large3 tester_pins
xloop in3 sense3 vfb3 vfb3 tp3 inject3 code5 code4 code3 code2 code1 code0 hit3 iref3 vdd 0 large3 frontend
xpad3 in3 vdd 0 inpad
xsipm3 in3 0 idle sipm csipm=35p
vprobe sense3 in3 dc 0 ac 0
iprobe 0 in3 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* NOISE AT THE COMPARATOR INPUT
* rms of vt less vth from 10 kHz to 10 GHz with the DAC at code 5, for the jitter at each
* code as in the jitter bench
noise v(xpulse.xchannel.xfrontend.vt, xpulse.xchannel.xfrontend.vth) vfire dec 20 10k 10g
setplot new
let index = vector(1)
let noise_rms = noise2.onoise_total
setscale index
wrdata curve_noise.txt noise_rms

* PULSES
save v(vdd) v(in1) v(hit_pe1) v(xpulse.xchannel.xfrontend.vt) v(xpulse.xchannel.xfrontend.vth)
+ v(hit_pe2) v(hit_pe3) v(hit_pe5) v(hit_pe10) v(hit_pe20)
tran 20p 180n
wrdata curve_pulse.txt v(xpulse.xchannel.xfrontend.vt) v(xpulse.xchannel.xfrontend.vth) v(hit_pe1)
wrdata curve_walk.txt v(vdd) v(hit_pe1) v(hit_pe2) v(hit_pe3) v(hit_pe5) v(hit_pe10) v(hit_pe20)
meas tran vt_peak max v(xpulse.xchannel.xfrontend.vt) from=100n to=150n

* INPUT IMPEDANCE AND LOOP GAIN
save all
alter vprobe acmag=1
ac dec 40 100k 3g
wrdata curve_zin.txt v(in2)
wrdata loop_35p_v.txt v(in3) v(sense3)
alter vprobe acmag=0
alter itest acmag=0
alter iprobe acmag=1
ac dec 40 100k 3g
wrdata loop_35p_i.txt i(vprobe)
.endc
.end
