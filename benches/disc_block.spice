disc block bench: trip points, delay against overdrive, hold-off, idle current

.include benches/disc_fixture.spice

.save v(vt) v(vth) v(hit) v(xdut.xopen.trip) v(vdd_block) i(vblock)

.control
* Vectors made before the first analysis stay visible in every later plot
let half = 0
let code = 0
let top_code = 0
let pe_peak = 0
let lo = 0
let hi = 0
let step = 0
let spacing = 0
let trip_up_mv = 0
let shallow = 1
let deep = 30
let bracketed = 1
let depth = 0
let level = 0

* SLOW RAMP
* 62 mV at rest, then up to 97 mV and back at 10 mV/us against 87 mV
tran 1n 7.6u 0 2n
let half = 0.5 * v(vdd_block)[0]
meas tran idle avg i(vblock) from=200n to=300n
let diff = v(vt) - v(vth)
meas tran up find diff when v(hit)=$&half rise=1 td=250n
meas tran down find diff when v(xdut.xopen.trip)=$&half fall=1 td=3.9u
let high = v(hit) gt half
let n = length(high)
let ramp_hits = mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1)
let supply = -1e6 * idle
let trip_up = 1e3 * up
let trip_down = 1e3 * down
let hyst = trip_up - trip_down
echo "disc_supply_ua = $&supply"
echo "disc_trip_up_mv = $&trip_up"
echo "disc_trip_down_mv = $&trip_down"
echo "disc_hyst_mv = $&hyst"
echo "disc_ramp_hits = $&ramp_hits"
let trip_up_mv = trip_up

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
  tran 0.05n 300n 150n 0.2n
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
  let busy_hyst = trip_up_mv + (shallow + deep) / 2
  echo "disc_busy_hyst_mv = $&busy_hyst"
end
let step = 0

* DELAY AGAINST OVERDRIVE
* From 62 mV to 87 mV plus the overdrive in 1.5 ns, held for 30 ns
foreach overdrive 2 5 10 20
  let top = 0.087 + $overdrive * 1e-3
  alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n $&top 231.5n $&top 233n 62m ]
  tran 0.01n 300n 150n 0.1n
  let diff = v(vt) - v(vth)
  meas tran cross when diff=0 rise=1
  meas tran fire when v(hit)=$&half rise=1
  let delay = 1e9 * (fire - cross)
  echo "disc_delay_{$overdrive}mv_ns = $&delay"
end

* ONE PHOTO-ELECTRON AGAINST THRESHOLD CODE
* 50 mV in 1.5 ns, 3 ns flat, then the 14 ns tail of the SiPM
alter @vsignal[pwl] = [ 0 62m 200n 62.00m 201.5n 112.00m 204.5n 112.00m 206.5n 105.34m 208.5n 99.57m 210.5n 94.57m 212.5n 90.24m 214.5n 86.48m 216.5n 83.22m 218.5n 80.39m 220.5n 77.95m 222.5n 75.82m 224.5n 73.98m 228.5n 71.00m 232.5n 68.77m 236.5n 67.09m 240.5n 65.82m 244.5n 64.87m 250.5n 63.87m 260.5n 62.92m 280.5n 62.22m ]
let code = 4
let top_code = 3
while code < 16
  alter vthreshold dc = 0.062 + code * 5m
  tran 0.02n 300n 150n 0.2n
  meas tran peak max v(hit) from=190n
  meas tran vt_peak max v(vt) from=190n
  if code eq 5
    let pe_peak = 1e3 * (vt_peak - 62m)
  end
  if peak > half
    if top_code eq code - 1
      let top_code = code
    end
  end
  let code = code + 1
end
echo "disc_pe_peak_mv = $&pe_peak"
echo "disc_pe_top_code = $&top_code"
alter vthreshold dc = 87m

* HOLD-OFF
* Two 5 ns pulses 20 mV over threshold. The first two runs check 30 ns (blocked)
* and 90 ns (accepted), then the accepted spacing is bisected to 1 ns.
let lo = 30
let hi = 90
let step = 0
while step < 8
  let spacing = floor((lo + hi) / 2)
  if step eq 0
    let spacing = 30
  else
    if step eq 1
      let spacing = 90
    end
  end
  let second = 200n + spacing * 1n
  let second_top = second + 1.5n
  let second_end = second + 5n
  let second_low = second + 6.5n
  alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n 107m 205n 107m 206.5n 62m $&second 62m $&second_top 107m $&second_end 107m $&second_low 62m ]
  tran 0.05n 400n 150n 0.2n
  let high = v(hit) gt half
  let n = length(high)
  let hits = floor(mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1) + 0.5)
  if step eq 0
    let second_30 = hits - 1
    echo "disc_second_hit_30ns = $&second_30"
  end
  if step > 1
    if hits > 1.5
      let hi = spacing
    else
      let lo = spacing
    end
  end
  let step = step + 1
end
echo "disc_holdoff_ns = $&hi"

* LEVEL HELD OVER THRESHOLD
alter @vsignal[pwl] = [ 0 62m 200n 62m 201.5n 107m 500n 107m 501.5n 62m ]
tran 0.05n 600n 150n 0.5n
let high = v(hit) gt half
let n = length(high)
let level_hits = mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1)
meas tran rise_at when v(hit)=$&half rise=1
meas tran fall_at when v(hit)=$&half fall=1
let width = 1e9 * (fall_at - rise_at)
echo "disc_hit_width_ns = $&width"
echo "disc_level_hits = $&level_hits"

.endc
.end
