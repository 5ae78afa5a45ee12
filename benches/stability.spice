lewrgc regulation loop and output servo, phase margins
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* One channel takes each SiPM load in turn, with an operating point of its own. With three
* or four channels in one circuit the operating point failed gmin and source stepping at
* fs, 1.08 V, 70 C, while one channel converges in seconds.
* The servo's margin is taken with each load too, since the SiPM's impedance at the
* conveyor's input sets the output resistance that damps it.
* Both loops are opened by Tian probes and each AC run excites one probe, so the response
* of one loop never adds to the other's. The regulation loop is opened at sense (vprobe in
* series from in to sense, iprobe into in), and the servo between its output and the trim
* gate.
.param csipm=0
* The setting bit: 0 default, 1 large-SiPM
.param large=0

vdd vdd 0 {vdd}
vidle idle 0 0
xpins tp inject code5 code4 code3 code2 code1 code0 iref 0 vdd large tester_pins large_bit={large}
xch in sense vfb_core vfb_servo tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 large frontend
xpad in vdd 0 inpad
.if (csipm > 0)
xsipm in 0 idle sipm csipm={csipm}
.endif

* PROBES
vprobe sense in dc 0 ac 0
iprobe 0 in dc 0 ac 0
vservo vfb_core vfb_servo dc 0 ac 0
iservo 0 vfb_servo dc 0 ac 0

.control
save v(in) v(sense) v(vfb_servo) v(vfb_core) i(vprobe) i(vservo)
set wr_singlescale
set wr_vecnames

* LOOP DATA
* scripts/loopgain.py reads loop_NAME_v.txt (voltage injection) and loop_NAME_i.txt
* (current injection) for each loop. reset rebuilds the circuit with the new load and
* returns every probe to zero.

* REGULATION LOOP, NO SIPM
alterparam csipm = 0
reset
alter vprobe acmag=1
ac dec 40 100 3g
wrdata loop_none_v.txt v(in) v(sense)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 3g
wrdata loop_none_i.txt i(vprobe)

* SERVO, NO SIPM
alter iprobe acmag=0
alter vservo acmag=1
ac dec 40 100 3g
wrdata loop_servo_none_v.txt v(vfb_servo) v(vfb_core)
alter vservo acmag=0
alter iservo acmag=1
ac dec 40 100 3g
wrdata loop_servo_none_i.txt i(vservo)

* REGULATION LOOP, 35 PF SIPM
alterparam csipm = 35p
reset
alter vprobe acmag=1
ac dec 40 100 3g
wrdata loop_35p_v.txt v(in) v(sense)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 3g
wrdata loop_35p_i.txt i(vprobe)

* SERVO, 35 PF SIPM
alter iprobe acmag=0
alter vservo acmag=1
ac dec 40 100 3g
wrdata loop_servo_v.txt v(vfb_servo) v(vfb_core)
alter vservo acmag=0
alter iservo acmag=1
ac dec 40 100 3g
wrdata loop_servo_i.txt i(vservo)

* REGULATION LOOP, 320 PF SIPM
alterparam csipm = 320p
reset
alter vprobe acmag=1
ac dec 40 100 3g
wrdata loop_320p_v.txt v(in) v(sense)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 3g
wrdata loop_320p_i.txt i(vprobe)

* SERVO, 320 PF SIPM
alter iprobe acmag=0
alter vservo acmag=1
ac dec 40 100 3g
wrdata loop_servo_320p_v.txt v(vfb_servo) v(vfb_core)
alter vservo acmag=0
alter iservo acmag=1
ac dec 40 100 3g
wrdata loop_servo_320p_i.txt i(vservo)
.endc
.end
