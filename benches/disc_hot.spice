disc at the hot corners: one hit from a slow crossing and from a long held level

.include benches/disc_fixture.spice

.save v(hit) v(vdd_block)

.control
let half = 0

* SLOW RAMP
* 62 mV at rest, then up to 97 mV and back at 10 mV/us against 87 mV
tran 1n 7.6u 0 2n
let half = 0.5 * v(vdd_block)[0]
let high = v(hit) gt half
let n = length(high)
let ramp_hits = mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1)
echo "ramp_hits = $&ramp_hits"

* LEVEL HELD OVER THRESHOLD
* 20 mV over threshold for 10 us, then back to rest
alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n 107m 10.2u 107m 10.2015u 62m ]
tran 1n 10.6u 0 2n
let high = v(hit) gt half
let n = length(high)
let level_hits = mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1)
echo "level_hits = $&level_hits"

.endc
.end
