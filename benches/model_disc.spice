* Discriminator on its own, for the channel model. scripts/model_scan.py includes this after
* the corner's header and cells. The fixture is the disc block bench's.

.include benches/disc_fixture.spice

.save v(vt) v(vth) v(hit) v(vdd_block) v(xdut.xopen.trip) v(xdut.xopen.ready)

.control
let half = 0

* OFFSET AND HYSTERESIS
* 62 mV at rest, then up to 97 mV and back at 10 mV/us against 87 mV
tran 1n 7.6u 0 2n
let half = 0.5 * v(vdd_block)[0]
let diff = v(vt) - v(vth)
meas tran up find diff when v(hit)=$&half rise=1 td=250n
meas tran down find diff when v(xdut.xopen.trip)=$&half fall=1 td=3.9u
let offset_mv = 1e3 * up
let hysteresis_mv = 1e3 * (up - down)
echo "disc_offset_mv = $&offset_mv"
echo "disc_hysteresis_mv = $&hysteresis_mv"

* DELAY AGAINST OVERDRIVE
* From 62 mV to 87 mV plus the overdrive in 1.5 ns, held for 30 ns
foreach overdrive 2 5 10 20 40
  let top = 0.087 + $overdrive * 1e-3
  alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n $&top 231.5n $&top 233n 62m ]
  tran 0.01n 300n 150n 0.1n
  let diff = v(vt) - v(vth)
  meas tran cross when diff=0 rise=1
  meas tran fire when v(hit)=$&half rise=1
  let delay = 1e9 * (fire - cross)
  echo "disc_delay_{$overdrive}mv_ns = $&delay"
end

* WIDTH AND DEAD TIME
* One 5 ns pulse 20 mV over threshold. ready rises again when the channel can fire.
alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n 107m 205n 107m 206.5n 62m ]
tran 0.05n 400n 150n 0.2n
meas tran hit_rise when v(hit)=$&half rise=1
meas tran hit_fall when v(hit)=$&half fall=1
meas tran ready_rise when v(xdut.xopen.ready)=$&half rise=1 td=210n
let width_ns = 1e9 * (hit_fall - hit_rise)
let dead_ns = 1e9 * (ready_rise - hit_rise)
echo "disc_width_ns = $&width_ns"
echo "disc_dead_ns = $&dead_ns"
.endc
