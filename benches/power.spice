lewrgc channel power, idle at code 5
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* 1 for the large-SiPM setting
.param large=0

vdd vdd 0 {vdd}
xtester in hit 0 vdd tester large_bit={large}
vidle fire 0 0
xsipm in 0 fire sipm csipm=35p

.csparam supply={vdd}

.control
* IDLE CURRENT
* Averaged late in a transient rather than read from the operating point, because a failed
* operating point silently becomes a transient one.
save i(vdd)
tran 10n 10u
meas tran supply_current avg i(vdd) from=5u to=10u
meas tran early_current avg i(vdd) from=4u to=5u
let supply_ua = -1e6 * supply_current
let power_mw = -1e3 * supply * supply_current
let drift_na = 1e9 * (early_current - supply_current)
echo "power_mw = $&power_mw"
echo "supply_ua = $&supply_ua"
echo "drift_na = $&drift_na"
.endc
.end
