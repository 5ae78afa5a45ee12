lewrgc input impedance near 1 MHz, with and without the pb1 path
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* AS IN THE ZIN BENCH
* Each copy is kept apart, since the 1 F probes would hold the shared nodes too.
xplain in_plain hit_plain 0 vdd tester
itest_plain 0 in_plain dc 0 ac 1

* PB1 HELD
* An analysis probe, not part of the channel: 1 F holds pb1 at its operating point for AC,
* so this copy shows the input impedance without the path through the load and IB2 gates.
xheld in_held hit_held 0 vdd tester
itest_held 0 in_held dc 0 ac 1
cprobe xheld.xchannel.xfrontend.pb1 0 1

* OUT HELD
xquiet in_quiet hit_quiet 0 vdd tester
itest_quiet 0 in_quiet dc 0 ac 1
cprobe_out xquiet.xchannel.xfrontend.out 0 1

.control
ac dec 100 100k 100meg
let pb1_to_in = (v(in_plain) - v(in_held)) / v(xplain.xchannel.xfrontend.pb1)
let pb1_gain = mag(pb1_to_in)
let pb1_phase = ph(pb1_to_in)
meas ac dip_ohm min vm(in_plain) from=200k to=5meg
let dip_level = dip_ohm * 1.001
meas ac dip_hz when vm(in_plain)=$&dip_level cross=1 from=200k to=5meg
meas ac held_at_dip_ohm find vm(in_held) at=dip_hz
meas ac held_peak_ohm max vm(in_held) from=200k to=5meg
meas ac out_held_peak_ohm max vm(in_quiet) from=200k to=5meg
meas ac out_held_min_ohm min vm(in_quiet) from=200k to=5meg
meas ac pb1_gain_100k find pb1_gain at=100k
meas ac pb1_gain_at_dip find pb1_gain at=dip_hz
meas ac pb1_gain_10meg find pb1_gain at=10meg
meas ac pb1_phase_at_dip_rad find pb1_phase at=dip_hz
let dip_mhz = dip_hz / 1e6
let pb1_phase_deg = 180 / pi * pb1_phase_at_dip_rad
echo "dip_mhz = $&dip_mhz"
echo "pb1_phase_deg = $&pb1_phase_deg"
.endc
.end
