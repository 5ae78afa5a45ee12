Whole channel with the scan logic through d_cosim, codes 5, 10 and 15

.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice

* 1 p.e.-equivalent tp level, from the injcal bench at tt
.param VTP_1PE = 49.2m

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
irefsrc vdd iref 10u

* CHANNEL
xchannel in tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 large channel

* IDLE SIPM AND PAD
xsipm in sipm_bias sipm_fire sipm csipm=35p
vsipm_fire sipm_fire 0 0

* SIPM BIAS
* The board ramps the -30 V bias over 6 us behind its 100 Ohm and 10 nF filter. A step
* under uic would pull in far below vss through the array capacitance.
vsipm_supply sipm_supply 0 pwl(0 0 0.5u 0 6.5u -30)
rsipm_filter sipm_supply sipm_bias 100
csipm_filter sipm_bias 0 10n
xpad in vdd 0 inpad

* TESTER TEST CHARGE LEVEL
xtp tp tplevel level={VTP_1PE}

* TESTER CONTROLS
vreset reset_a 0 pwl(0 0 105n 0 105.2n {vdd})
vtest test_a 0 pwl(0 0 14.505u 0 14.5052u {vdd})

abridge_in [reset_a test_a] [rst_n test_en] to_logic
abridge_hit [hit] [hit_logic] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
* clock pin of the capture flop and its route
chit_load hit 0 5f

* CLOCK
* 50 MHz from a gate that feeds itself back, held high while rst_n is low. An analog
* clock source would set four breakpoints a period, and the analog steps would shrink
* after each of them although no analog node sees the clock.
aclock [rst_n clk] clk clock_gate
.model clock_gate d_nand(rise_delay=10n fall_delay=10n)

* STATIC SETTINGS
atie_high one tie_high
.model tie_high d_pullup(load=0)
atie_low zero tie_low
.model tie_low d_pulldown(load=0)

* SCAN LOGIC
* no threshold write and the default setting, n_inject 8, codes 5 to 15 in steps of 5
alogic [clk rst_n test_en zero
+ zero zero zero zero zero zero
+ zero
+ one zero zero zero
+ zero zero zero one zero one
+ zero zero one one one one
+ one zero one
+ hit_logic]
+ [c5 c4 c3 c2 c1 c0 large_logic inject_logic done valid r5 r4 r3 r2 r1 r0 n4 n3 n2 n1 n0]
+ scan_logic
.model scan_logic d_cosim(simulation="$ROOT/build/cosim/scan_cosim.so" delay=300p)

* LOGIC DRIVERS
* 1 kOhm stands for the output of a small standard cell
abridge_drive [c5 c4 c3 c2 c1 c0 large_logic inject_logic]
+ [code5_d code4_d code3_d code2_d code1_d code0_d large_d inject_d] to_channel
.model to_channel dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=200p t_fall=200p)
rdrive5 code5_d code5 1k
rdrive4 code4_d code4 1k
rdrive3 code3_d code3 1k
rdrive2 code2_d code2 1k
rdrive1 code1_d code1 1k
rdrive0 code0_d code0 1k
rdrive_large large_d large 1k
rdrive_inject inject_d inject 1k

* READBACK
abridge_out [c5 c4 c3 c2 c1 c0 done valid r5 r4 r3 r2 r1 r0 n4 n3 n2 n1 n0]
+ [c5_a c4_a c3_a c2_a c1_a c0_a done_a valid_a r5_a r4_a r3_a r2_a r1_a r0_a
+ n4_a n3_a n2_a n1_a n0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+ t_rise=200p t_fall=200p)

.control
save in inject c5_a c4_a c3_a c2_a c1_a c0_a done_a valid_a r5_a r4_a r3_a r2_a r1_a r0_a
+ n4_a n3_a n2_a n1_a n0_a
let end_time = 46u - 1n

* SCAN
* The run starts from the unpowered channel (uic) and the scan starts at 14.5 us, once the
* channel has settled. With the scan at 8.5 us the first two injections at ss_cold came while
* in and out were still rising and gave no hit or a small one. At ff_cold the mixed-signal operating point fell back to a transient one on every
* analog-digital pass and never converged.
* Each injection keeps the 500 ps step in two windows. The first runs 100 ns from the rise
* of inject, over the injected charge, the hit and the one-shot, which has rearmed by about
* 65 ns at every corner. The second runs 80 ns from the fall, over the release of the plate,
* which pulls vt down and lets it back within about 30 ns. While inject stays high and
* between injections nostepsizelimit lets the step grow to a fiftieth of the run, and the
* limit is read again at each resume.
set nostepsizelimit
stop when v(inject) > 0.3
tran 500p 46u uic
while time[length(time) - 1] lt end_time
  * charge, hit and one-shot
  let fine_until = time[length(time) - 1] + 100n
  unset nostepsizelimit
  delete all
  stop when time > $&fine_until
  resume

  * rest of the pulse
  if time[length(time) - 1] lt end_time
    set nostepsizelimit
    delete all
    stop when v(inject) < 0.9
    resume
  end

  * release
  if time[length(time) - 1] lt end_time
    let fine_until = time[length(time) - 1] + 80n
    unset nostepsizelimit
    delete all
    stop when time > $&fine_until
    resume
  end

  * up to the next injection
  if time[length(time) - 1] lt end_time
    set nostepsizelimit
    delete all
    stop when v(inject) > 0.3
    resume
  end
end

meas tran in_min_start min v(in) from=0 to=14.5u
let in_min_start_mv = 1e3 * in_min_start

let code_value = 32*c5_a + 16*c4_a + 8*c3_a + 4*c2_a + 2*c1_a + c0_a
let result_value = 32*r5_a + 16*r4_a + 8*r3_a + 4*r2_a + 2*r1_a + r0_a
let count_value = 16*n4_a + 8*n3_a + 4*n2_a + 2*n1_a + n0_a

* COUNTS AS EACH CODE FINISHES
meas tran end_code5 when code_value=7.5 rise=1 td=15u
meas tran end_code10 when code_value=12.5 rise=1 td=15u
meas tran end_scan when done_a=0.5 rise=1
* Between injections one step can span a readback bridge's 200 ps edge, which puts the
* crossing up to a step (at most 800 ns) early. Each readback is sampled 1 us after its
* crossing, inside the next code's 2 us settling time or after the scan, where it is flat.
let sample_code5 = end_code5 + 1u
let sample_code10 = end_code10 + 1u
let sample_scan = end_scan + 1u
meas tran count_code5 find count_value at=$&sample_code5
meas tran count_code10 find count_value at=$&sample_code10
meas tran count_code15 find count_value at=$&sample_scan
meas tran result find result_value at=$&sample_scan
meas tran valid find valid_a at=$&sample_scan

* WRONG DECISIONS
* eight injections a code
let misses = 8 - count_code5 + count_code15
echo "misses = $&misses"
echo "in_min_start_mv = $&in_min_start_mv"
.endc

.end
