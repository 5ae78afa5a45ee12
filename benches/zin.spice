lewrgc input impedance at 10 MHz, injector attached, SiPM removed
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
itest 0 in dc 0 ac 1

.control
op
ac dec 20 100k 1g
meas ac zin_ohm find vm(in) at=10e6
meas ac zin_peak_ohm max vm(in)
.endc
.end
