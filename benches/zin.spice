lewrgc input impedance at 10 MHz, injector attached, SiPM removed
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* 1 for the large-SiPM setting
.param large=0

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester large_bit={large}
itest 0 in dc 0 ac 1

.control
op
ac dec 20 100k 1g
meas ac zin_ohm find vm(in) at=10e6
meas ac zin_peak_ohm max vm(in)
.endc
.end
