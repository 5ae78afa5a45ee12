lewrgc regulation loop kicked by a fast charge step with the SiPM removed
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester

* KICK
* A 1 V step with a 100 ps edge from a 50 Ohm tester source through a 0.26 pF probe
* capacitor draws about 260 fC from in, much faster than the injector's own switch.
vkick kick_drive 0 pwl(0 0 200n 0 200.1n -1)
rkick kick_drive kick 50
xkick kick in cap_cmim w=13u l=13u

.control
save v(in) v(xtester.xchannel.xfrontend.vt)
tran 5p 300n 150n
meas tran base find v(in) at=199n
meas tran low min v(in) from=200n to=260n
let dip_mv = (base - low) * 1e3
echo "in_dip_mv = $&dip_mv"
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(in)
.endc
.end
