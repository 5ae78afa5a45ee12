* Discriminator on its own, for the channel model. scripts/model_scan.py includes this after
* the corner's header and cells. The fixture is the disc block bench's.

.include benches/disc_fixture.spice

.save v(vt) v(vth) v(hit) v(vdd_block) v(xdut.xopen.trip) v(xdut.xopen.ready)

.control
* Vectors made before the first analysis stay visible in every later plot
let half = 0
let offset_mv = 0
let shallow = 1
let deep = 30
let step = 0
let bracketed = 1
let depth = 0
let level = 0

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

* STEPS
* Each pulse below starts at 200 ns. Until 5 ns before it the step may grow to a fiftieth
* of the run, and from there it keeps its limit. ngspice reads the limit again at resume.

* RELEASE LEVEL WHILE HIT IS HIGH
* 20 mV over threshold for 3 ns fires the one-shot, then vt drops to a level under vth and
* stays there. trip falls before hit does only if that level lies under the busy state's
* release level. The first two runs check both ends of 1 to 30 mV under vth, and the level
* is then bisected to 0.25 mV.
while step < 9
  let depth = (shallow + deep) / 2
  if step eq 0
    let depth = shallow
  end
  if step eq 1
    let depth = deep
  end
  let level = 0.087 - depth * 1e-3
  alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n 107m 204.5n 107m 206n $&level 300n $&level ]
  set nostepsizelimit
  stop when time > 195n
  tran 0.2n 300n 150n
  unset nostepsizelimit
  delete all
  resume
  meas tran busy_end when v(hit)=$&half fall=1
  let before_end = busy_end - 1n
  meas tran trip_before_end find v(xdut.xopen.trip) at=$&before_end
  let released = trip_before_end lt half
  if step eq 0
    if released
      let bracketed = 0
    end
  end
  if step eq 1
    if released eq 0
      let bracketed = 0
    end
  end
  if step > 1
    if released
      let deep = depth
    else
      let shallow = depth
    end
  end
  let step = step + 1
end
if bracketed
  let busy_hysteresis_mv = offset_mv + (shallow + deep) / 2
  echo "disc_busy_hysteresis_mv = $&busy_hysteresis_mv"
end

* DELAY AGAINST OVERDRIVE
* From 62 mV to 87 mV plus the overdrive in 1.5 ns, held for 30 ns
foreach overdrive 2 5 10 20 40
  let top = 0.087 + $overdrive * 1e-3
  alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n $&top 231.5n $&top 233n 62m ]
  set nostepsizelimit
  stop when time > 195n
  tran 0.1n 300n 150n
  unset nostepsizelimit
  delete all
  resume
  let diff = v(vt) - v(vth)
  meas tran cross when diff=0 rise=1
  meas tran fire when v(hit)=$&half rise=1
  let delay = 1e9 * (fire - cross)
  echo "disc_delay_{$overdrive}mv_ns = $&delay"
end

* WIDTH AND DEAD TIME
* One 5 ns pulse 20 mV over threshold. ready rises again when the channel can fire.
alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n 107m 205n 107m 206.5n 62m ]
set nostepsizelimit
stop when time > 195n
tran 0.2n 400n 150n
unset nostepsizelimit
delete all
resume
meas tran hit_rise when v(hit)=$&half rise=1
meas tran hit_fall when v(hit)=$&half fall=1
meas tran ready_rise when v(xdut.xopen.ready)=$&half rise=1 td=210n
let width_ns = 1e9 * (hit_fall - hit_rise)
let dead_ns = 1e9 * (ready_rise - hit_rise)
echo "disc_width_ns = $&width_ns"
echo "disc_dead_ns = $&dead_ns"
.endc
