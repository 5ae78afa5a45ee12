lewrgc main curves for the datasheet: 1 p.e. pulse, input impedance and regulation loop gain
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xcode code5 code4 code3 code2 code1 code0 codeword level={vdd} code=5
xtp tp tplevel
vinject inject_drive 0 0
rinject inject_drive inject 100
vidle idle 0 0

* 1 P.E. FROM THE 35 PF SIPM
iref1 vdd iref1 10u
xpulse in1 tp inject code5 code4 code3 code2 code1 code0 hit1 iref1 vdd 0 channel
xpad1 in1 vdd 0 inpad
xsipm1 in1 0 fire sipm csipm=35p
vfire fire 0 pwl(0 0 100n 0 100.05n 2 100.1n 2 100.15n 0)

* INPUT IMPEDANCE, SIPM REMOVED
iref2 vdd iref2 10u
xzin in2 tp inject code5 code4 code3 code2 code1 code0 hit2 iref2 vdd 0 channel
xpad2 in2 vdd 0 inpad
itest 0 in2 dc 0 ac 1

* REGULATION LOOP, 35 PF SIPM
iref3 vdd iref3 10u
xloop in3 sense3 vfb3 vfb3 tp inject code5 code4 code3 code2 code1 code0 hit3 iref3 vdd 0 frontend
xpad3 in3 vdd 0 inpad
xsipm3 in3 0 idle sipm csipm=35p
vprobe sense3 in3 dc 0 ac 0
iprobe 0 in3 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(in1) v(hit1) v(xpulse.xfrontend.vt) v(xpulse.xfrontend.vth)
tran 20p 180n
wrdata curve_pulse.txt v(xpulse.xfrontend.vt) v(xpulse.xfrontend.vth) v(hit1)
meas tran vt_peak max v(xpulse.xfrontend.vt) from=100n to=150n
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
