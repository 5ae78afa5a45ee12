lewrgc regulation loop and output servo, phase margins
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* Three channels: the SiPM removed (pad and injector only), the 35 pF SiPM and the 320 pF SiPM.
* Each regulation loop is opened at sense by a Tian probe: vprobe in series from in to sense,
* iprobe into in. The servo of the 35 pF channel is opened the same way between the servo's
* output and the trim gate.

vdd vdd 0 {vdd}
xcode code5 code4 code3 code2 code1 code0 codeword level={vdd} code=5
xtp tp tplevel
vinject inject_drive 0 0
rinject inject_drive inject 100
vidle idle 0 0

* NO SIPM
iref1 vdd iref1 10u
xch1 in1 sense1 vfb1 vfb1 tp inject code5 code4 code3 code2 code1 code0 hit1 iref1 vdd 0 frontend
xpad1 in1 vdd 0 inpad
vprobe1 sense1 in1 dc 0 ac 0
iprobe1 0 in1 dc 0 ac 0

* 35 PF SIPM
iref2 vdd iref2 10u
xch2 in2 sense2 vfbc2 vfbs2 tp inject code5 code4 code3 code2 code1 code0 hit2 iref2 vdd 0 frontend
xpad2 in2 vdd 0 inpad
xsipm2 in2 0 idle sipm csipm=35p
vprobe2 sense2 in2 dc 0 ac 0
iprobe2 0 in2 dc 0 ac 0
vservo vfbc2 vfbs2 dc 0 ac 0
iservo 0 vfbs2 dc 0 ac 0

* 320 PF SIPM
iref3 vdd iref3 10u
xch3 in3 sense3 vfb3 vfb3 tp inject code5 code4 code3 code2 code1 code0 hit3 iref3 vdd 0 frontend
xpad3 in3 vdd 0 inpad
xsipm3 in3 0 idle sipm csipm=320p
vprobe3 sense3 in3 dc 0 ac 0
iprobe3 0 in3 dc 0 ac 0

.control
* voltage injection
alter vprobe1 acmag=1
alter vprobe2 acmag=1
alter vprobe3 acmag=1
alter vservo acmag=1
ac dec 40 100 3g

* current injection
alter vprobe1 acmag=0
alter vprobe2 acmag=0
alter vprobe3 acmag=0
alter vservo acmag=0
alter iprobe1 acmag=1
alter iprobe2 acmag=1
alter iprobe3 acmag=1
alter iservo acmag=1
ac dec 40 100 3g

* LOOP DATA
* scripts/loopgain.py reads these files and prints the margins.
set wr_singlescale
set wr_vecnames
setplot ac1
wrdata loop_none_v.txt v(in1) v(sense1)
wrdata loop_35p_v.txt v(in2) v(sense2)
wrdata loop_320p_v.txt v(in3) v(sense3)
wrdata loop_servo_v.txt v(vfbs2) v(vfbc2)
setplot ac2
wrdata loop_none_i.txt i(vprobe1)
wrdata loop_35p_i.txt i(vprobe2)
wrdata loop_320p_i.txt i(vprobe3)
wrdata loop_servo_i.txt i(vservo)
.endc
.end
