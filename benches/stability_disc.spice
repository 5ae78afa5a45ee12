lewrgc discriminator idle clamp at codes 3 to 9, phase margins
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* The clamp loop (first, gain stage, second, follower, first) is opened by a Tian probe
* between second and the follower's gate, in frontend_open. One channel steps its code from
* 3 to 9, each code with an operating point of its own. Seven channels in one circuit failed
* gmin and source stepping at ss_hot, and even two at fs, 1.08 V, 70 C, while one channel
* converges in seconds.
.param code=3

vdd vdd 0 {vdd}
vidle idle 0 0

* DISCRIMINATOR CELL
* Sign-off brings in a deck's cells by the names that it instantiates, and frontend_open
* holds disc_open, not the listed disc. This disc has every pin at 0 V, so it brings the
* cell in without adding a circuit to the operating point.
xcell 0 0 cell_hit 0 0 0 disc

* CHANNEL, 35 PF SIPM
* At the higher codes the follower may sit at its current limit, where the clamp no
* longer closes a loop and |T| stays below 1.
xpins tp inject code5 code4 code3 code2 code1 code0 iref 0 vdd large tester_pins code={code}
xch in in vfb vfb drive gate tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 large
+ frontend_open
xpad in vdd 0 inpad
xsipm in 0 idle sipm csipm=35p
vclamp gate drive dc 0 ac 0
iclamp 0 drive dc 0 ac 0

.control
save v(drive) v(gate) i(vclamp)
set wr_singlescale
set wr_vecnames
set voltage_file = _v.txt
set current_file = _i.txt

* LOOP DATA
* scripts/loopgain.py reads loop_discN_v.txt and loop_discN_i.txt for each code N.
foreach step 3 4 5 6 7 8 9
  alterparam code = $step
  reset

  * voltage injection
  alter vclamp acmag=1
  ac dec 40 100 3g
  wrdata loop_disc$step$voltage_file v(drive) v(gate)

  * current injection
  alter vclamp acmag=0
  alter iclamp acmag=1
  ac dec 40 100 3g
  wrdata loop_disc$step$current_file i(vclamp)
end
.endc
.end
