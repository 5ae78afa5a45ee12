lewrgc regulation loop, output servo and discriminator clamp, phase margins
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* One loop is opened in each channel, since a second probe in the same channel would add
* its response to the first by superposition. The channels share only low-impedance nodes
* (the supply, the test pins, the first four's code word and the SiPM idle level), so one
* AC run serves them all.
* Each regulation loop is opened at sense by a Tian probe: vprobe in series from in to sense,
* iprobe into in. The servo is opened between its output and the trim gate, and the
* discriminator's clamp between second and the follower's gate, in frontend_open.

vdd vdd 0 {vdd}
xcode code5 code4 code3 code2 code1 code0 codeword level={vdd} code=5
xtp tp tplevel
vinject inject_drive 0 0
rinject inject_drive inject 100
vidle idle 0 0

* REGULATION LOOP, NO SIPM
iref1 vdd iref1 10u
xch1 in1 sense1 vfb1 vfb1 tp inject code5 code4 code3 code2 code1 code0 hit1 iref1 vdd 0 frontend
xpad1 in1 vdd 0 inpad
vprobe1 sense1 in1 dc 0 ac 0
iprobe1 0 in1 dc 0 ac 0

* REGULATION LOOP, 35 PF SIPM
iref2 vdd iref2 10u
xch2 in2 sense2 vfb2 vfb2 tp inject code5 code4 code3 code2 code1 code0 hit2 iref2 vdd 0 frontend
xpad2 in2 vdd 0 inpad
xsipm2 in2 0 idle sipm csipm=35p
vprobe2 sense2 in2 dc 0 ac 0
iprobe2 0 in2 dc 0 ac 0

* REGULATION LOOP, 320 PF SIPM
iref3 vdd iref3 10u
xch3 in3 sense3 vfb3 vfb3 tp inject code5 code4 code3 code2 code1 code0 hit3 iref3 vdd 0 frontend
xpad3 in3 vdd 0 inpad
xsipm3 in3 0 idle sipm csipm=320p
vprobe3 sense3 in3 dc 0 ac 0
iprobe3 0 in3 dc 0 ac 0

* SERVO, 35 PF SIPM
iref4 vdd iref4 10u
xch4 in4 in4 vfbc4 vfbs4 tp inject code5 code4 code3 code2 code1 code0 hit4 iref4 vdd 0 frontend
xpad4 in4 vdd 0 inpad
xsipm4 in4 0 idle sipm csipm=35p
vservo vfbc4 vfbs4 dc 0 ac 0
iservo 0 vfbs4 dc 0 ac 0

* DISCRIMINATOR CLAMP, CODES 3 TO 9, 35 PF SIPM
* At the higher codes the follower may sit at its current limit, where the clamp no
* longer closes a loop and |T| stays below 1.
xcode_d3 d3_code5 d3_code4 d3_code3 d3_code2 d3_code1 d3_code0 codeword level={vdd} code=3
iref_d3 vdd iref_d3 10u
xch_d3 in_d3 in_d3 vfb_d3 vfb_d3 drive_d3 gate_d3 tp inject d3_code5 d3_code4 d3_code3 d3_code2 d3_code1 d3_code0 hit_d3 iref_d3 vdd 0 frontend_open
xpad_d3 in_d3 vdd 0 inpad
xsipm_d3 in_d3 0 idle sipm csipm=35p
vclamp_d3 gate_d3 drive_d3 dc 0 ac 0
iclamp_d3 0 drive_d3 dc 0 ac 0

xcode_d4 d4_code5 d4_code4 d4_code3 d4_code2 d4_code1 d4_code0 codeword level={vdd} code=4
iref_d4 vdd iref_d4 10u
xch_d4 in_d4 in_d4 vfb_d4 vfb_d4 drive_d4 gate_d4 tp inject d4_code5 d4_code4 d4_code3 d4_code2 d4_code1 d4_code0 hit_d4 iref_d4 vdd 0 frontend_open
xpad_d4 in_d4 vdd 0 inpad
xsipm_d4 in_d4 0 idle sipm csipm=35p
vclamp_d4 gate_d4 drive_d4 dc 0 ac 0
iclamp_d4 0 drive_d4 dc 0 ac 0

xcode_d5 d5_code5 d5_code4 d5_code3 d5_code2 d5_code1 d5_code0 codeword level={vdd} code=5
iref_d5 vdd iref_d5 10u
xch_d5 in_d5 in_d5 vfb_d5 vfb_d5 drive_d5 gate_d5 tp inject d5_code5 d5_code4 d5_code3 d5_code2 d5_code1 d5_code0 hit_d5 iref_d5 vdd 0 frontend_open
xpad_d5 in_d5 vdd 0 inpad
xsipm_d5 in_d5 0 idle sipm csipm=35p
vclamp_d5 gate_d5 drive_d5 dc 0 ac 0
iclamp_d5 0 drive_d5 dc 0 ac 0

xcode_d6 d6_code5 d6_code4 d6_code3 d6_code2 d6_code1 d6_code0 codeword level={vdd} code=6
iref_d6 vdd iref_d6 10u
xch_d6 in_d6 in_d6 vfb_d6 vfb_d6 drive_d6 gate_d6 tp inject d6_code5 d6_code4 d6_code3 d6_code2 d6_code1 d6_code0 hit_d6 iref_d6 vdd 0 frontend_open
xpad_d6 in_d6 vdd 0 inpad
xsipm_d6 in_d6 0 idle sipm csipm=35p
vclamp_d6 gate_d6 drive_d6 dc 0 ac 0
iclamp_d6 0 drive_d6 dc 0 ac 0

xcode_d7 d7_code5 d7_code4 d7_code3 d7_code2 d7_code1 d7_code0 codeword level={vdd} code=7
iref_d7 vdd iref_d7 10u
xch_d7 in_d7 in_d7 vfb_d7 vfb_d7 drive_d7 gate_d7 tp inject d7_code5 d7_code4 d7_code3 d7_code2 d7_code1 d7_code0 hit_d7 iref_d7 vdd 0 frontend_open
xpad_d7 in_d7 vdd 0 inpad
xsipm_d7 in_d7 0 idle sipm csipm=35p
vclamp_d7 gate_d7 drive_d7 dc 0 ac 0
iclamp_d7 0 drive_d7 dc 0 ac 0

xcode_d8 d8_code5 d8_code4 d8_code3 d8_code2 d8_code1 d8_code0 codeword level={vdd} code=8
iref_d8 vdd iref_d8 10u
xch_d8 in_d8 in_d8 vfb_d8 vfb_d8 drive_d8 gate_d8 tp inject d8_code5 d8_code4 d8_code3 d8_code2 d8_code1 d8_code0 hit_d8 iref_d8 vdd 0 frontend_open
xpad_d8 in_d8 vdd 0 inpad
xsipm_d8 in_d8 0 idle sipm csipm=35p
vclamp_d8 gate_d8 drive_d8 dc 0 ac 0
iclamp_d8 0 drive_d8 dc 0 ac 0

xcode_d9 d9_code5 d9_code4 d9_code3 d9_code2 d9_code1 d9_code0 codeword level={vdd} code=9
iref_d9 vdd iref_d9 10u
xch_d9 in_d9 in_d9 vfb_d9 vfb_d9 drive_d9 gate_d9 tp inject d9_code5 d9_code4 d9_code3 d9_code2 d9_code1 d9_code0 hit_d9 iref_d9 vdd 0 frontend_open
xpad_d9 in_d9 vdd 0 inpad
xsipm_d9 in_d9 0 idle sipm csipm=35p
vclamp_d9 gate_d9 drive_d9 dc 0 ac 0
iclamp_d9 0 drive_d9 dc 0 ac 0

.control
* voltage injection
alter vprobe1 acmag=1
alter vprobe2 acmag=1
alter vprobe3 acmag=1
alter vservo acmag=1
alter vclamp_d3 acmag=1
alter vclamp_d4 acmag=1
alter vclamp_d5 acmag=1
alter vclamp_d6 acmag=1
alter vclamp_d7 acmag=1
alter vclamp_d8 acmag=1
alter vclamp_d9 acmag=1
ac dec 40 100 3g

* current injection
alter vprobe1 acmag=0
alter vprobe2 acmag=0
alter vprobe3 acmag=0
alter vservo acmag=0
alter vclamp_d3 acmag=0
alter vclamp_d4 acmag=0
alter vclamp_d5 acmag=0
alter vclamp_d6 acmag=0
alter vclamp_d7 acmag=0
alter vclamp_d8 acmag=0
alter vclamp_d9 acmag=0
alter iprobe1 acmag=1
alter iprobe2 acmag=1
alter iprobe3 acmag=1
alter iservo acmag=1
alter iclamp_d3 acmag=1
alter iclamp_d4 acmag=1
alter iclamp_d5 acmag=1
alter iclamp_d6 acmag=1
alter iclamp_d7 acmag=1
alter iclamp_d8 acmag=1
alter iclamp_d9 acmag=1
ac dec 40 100 3g

* LOOP DATA
* scripts/loopgain.py reads these files and prints the margins.
set wr_singlescale
set wr_vecnames
setplot ac1
wrdata loop_none_v.txt v(in1) v(sense1)
wrdata loop_35p_v.txt v(in2) v(sense2)
wrdata loop_320p_v.txt v(in3) v(sense3)
wrdata loop_servo_v.txt v(vfbs4) v(vfbc4)
wrdata loop_disc3_v.txt v(drive_d3) v(gate_d3)
wrdata loop_disc4_v.txt v(drive_d4) v(gate_d4)
wrdata loop_disc5_v.txt v(drive_d5) v(gate_d5)
wrdata loop_disc6_v.txt v(drive_d6) v(gate_d6)
wrdata loop_disc7_v.txt v(drive_d7) v(gate_d7)
wrdata loop_disc8_v.txt v(drive_d8) v(gate_d8)
wrdata loop_disc9_v.txt v(drive_d9) v(gate_d9)
setplot ac2
wrdata loop_none_i.txt i(vprobe1)
wrdata loop_35p_i.txt i(vprobe2)
wrdata loop_320p_i.txt i(vprobe3)
wrdata loop_servo_i.txt i(vservo)
wrdata loop_disc3_i.txt i(vclamp_d3)
wrdata loop_disc4_i.txt i(vclamp_d4)
wrdata loop_disc5_i.txt i(vclamp_d5)
wrdata loop_disc6_i.txt i(vclamp_d6)
wrdata loop_disc7_i.txt i(vclamp_d7)
wrdata loop_disc8_i.txt i(vclamp_d8)
wrdata loop_disc9_i.txt i(vclamp_d9)
.endc
.end
