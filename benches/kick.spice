lewrgc regulation loop kicked through the injector with the SiPM removed
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
xcode code5 code4 code3 code2 code1 code0 codeword level={vdd} code=5
* a step ten times the 1 p.e.-equivalent level, so the ringing stands clear of the edges
xtp tp tplevel level=250m
vinject inject_drive 0 pwl(0 0 200n 0 201n {vdd} 700n {vdd} 701n 0)
rinject inject_drive inject 100
xchannel in tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 channel
xpad in vdd 0 inpad

.control
save v(in) v(xchannel.xfrontend.vt)
tran 10p 450n
meas tran base find v(in) at=199n
meas tran low min v(in) from=200n to=260n
meas tran tlow min_at v(in) from=200n to=260n
let step = base - low
let after = tlow + 1n
meas tran rebound max v(in) from=$&after to=300n
let overshoot_pct = 100 * (rebound - base) / step
* settled once v(in) stays within 5 % of the dip around its base
let lower = base - 0.05 * step
let upper = base + 0.05 * step
meas tran enter_low when v(in)=lower rise=last from=$&tlow to=450n
meas tran enter_high when v(in)=upper fall=last from=$&tlow to=450n
let settle_ns = (max(enter_low, enter_high) - 200n) * 1e9
let dip_mv = step * 1e3
echo "in_dip_mv = $&dip_mv"
echo "in_overshoot_pct = $&overshoot_pct"
echo "in_settle_ns = $&settle_ns"
.endc
.end
