lewrgc start-up from a supply ramp, 0 to vdd in 10 us
.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

.param ramp=10u settle_window=60u
* 1 for the large-SiPM setting
.param large=0
.csparam ramp={ramp}
.csparam stop={ramp + settle_window}
.csparam half_supply={vdd/2}

* SUPPLY, REFERENCE AND CODE RAMPS
* Every source starts at zero, so the operating point is the unpowered channel and the
* ramp really starts it from the rails. iref and the code bits come from the supply.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} 10u)
vcode_high code_high 0 pwl(0 0 {ramp} {vdd})
* code 5, each bit through 1 kOhm
rb5 0 code5 1k
rb4 0 code4 1k
rb3 0 code3 1k
rb2 code_high code2 1k
rb1 0 code1 1k
rb0 code_high code0 1k
vlarge_high large_high 0 pwl(0 0 {ramp} {vdd * large})
rlarge large_high large 1k

xtp tp tplevel
vinject inject_drive 0 0
rinject inject_drive inject 100
xchannel in tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 large channel
xpad in vdd 0 inpad
vidle fire 0 0
xsipm in 0 fire sipm csipm=35p

.control
save in hit xchannel.xfrontend.out xchannel.xfrontend.vt xchannel.xfrontend.vth
tran 20n $&stop

* SETTLING
* Final values are the averages of the last microsecond.
let final_time = stop - 1u
meas tran in_final avg v(in) from=$&final_time to=$&stop
meas tran out_final avg v(xchannel.xfrontend.out) from=$&final_time to=$&stop
meas tran vt_final avg v(xchannel.xfrontend.vt) from=$&final_time to=$&stop
meas tran vth_final avg v(xchannel.xfrontend.vth) from=$&final_time to=$&stop
let outside_in = abs(v(in) - in_final) gt 10m
let outside_out = abs(v(xchannel.xfrontend.out) - out_final) gt 10m
let outside_vt = abs(v(xchannel.xfrontend.vt) - vt_final) gt 10m
let outside_vth = abs(v(xchannel.xfrontend.vth) - vth_final) gt 10m
let outside = (outside_in + outside_out + outside_vt + outside_vth) gt 0
let last_outside = vecmax(outside * time)
let settle_us = 1e6 * (last_outside - ramp)
* settled before the end of the ramp
if settle_us lt 0
  let settle_us = 0
end

* HIT AFTER THE RAMP
* A hit still high at the end of the ramp counts as one edge.
let high = v(hit) gt half_supply
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let after = time[1,points-1] ge ramp
meas tran hit_at_ramp find v(hit) at=$&ramp
let startup_hit_edges = floor(mean(rising * after) * (points - 1) + 0.5) + (hit_at_ramp gt half_supply)

* FINAL LEVELS
let in_mv = 1e3 * in_final
let out_mv = 1e3 * out_final
let vt_mv = 1e3 * vt_final
let vth_mv = 1e3 * vth_final

echo "settle_us = $&settle_us"
echo "startup_hit_edges = $&startup_hit_edges"
echo "in_mv = $&in_mv"
echo "out_mv = $&out_mv"
echo "vt_mv = $&vt_mv"
echo "vth_mv = $&vth_mv"
.endc
.end
