Scan logic through d_cosim with a bench-made hit pattern

* SUPPLY, CLOCK AND TESTER CONTROLS
vsupply vdd 0 {vdd}
vclock clock_a 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
vreset reset_a 0 pwl(0 0 105n 0 105.2n {vdd})
vload load_a 0 pwl(0 0 405n 0 405.2n {vdd} 425n {vdd} 425.2n 0)
vtest test_a 0 pwl(0 0 1005n 0 1005.2n {vdd} 32.005u {vdd} 32.0052u 0
+ 34.005u 0 34.0052u {vdd} 65.005u {vdd} 65.0052u 0
+ 67.005u 0 67.0052u {vdd} 98.005u {vdd} 98.0052u 0)
* The second scan sees a dead channel and the third one a channel stuck high.
vdead dead_a 0 pwl(0 0 33u 0 33.0002u {vdd} 66u {vdd} 66.0002u 0)
vstuck stuck_a 0 pwl(0 0 66.5u 0 66.5002u {vdd})

abridge_in [clock_a reset_a test_a load_a dead_a stuck_a] [clk rst_n test_en thr_load dead stuck] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* STATIC SETTINGS
atie_high one tie_high
.model tie_high d_pullup(load=0)
atie_low zero tie_low
.model tie_low d_pulldown(load=0)

* HIT PATTERN
* Code 5 fires on every injection, code 10 on every second one and code 15
* never. The toggle moves on the falling inject, so it is steady while inject
* is high.
ainvert inject inject_n gate_not
atoggle one inject_n zero zero toggle null toggle_ff
ahalf [c3 ~c0 toggle] half gate_and
afires [~c3 half] fires gate_or
alive [inject fires ~dead] live gate_and
ahit [live stuck] hit gate_or
.model gate_not d_inverter(rise_delay=100p fall_delay=100p input_load=0)
.model gate_and d_and(rise_delay=5n fall_delay=5n input_load=0)
.model gate_or d_or(rise_delay=100p fall_delay=100p input_load=0)
.model toggle_ff d_tff(clk_delay=200p set_delay=200p reset_delay=200p ic=0
+ rise_delay=200p fall_delay=200p t_load=0 clk_load=0 set_load=0 reset_load=0)

* SCAN LOGIC
* thr_code 9 with thr_large 1, n_inject 8, codes 5 to 15 in steps of 5
alogic [clk rst_n test_en thr_load
+ zero zero one zero zero one
+ one
+ one zero zero zero
+ zero zero zero one zero one
+ zero zero one one one one
+ one zero one
+ hit]
+ [c5 c4 c3 c2 c1 c0 large inject done valid r5 r4 r3 r2 r1 r0 n4 n3 n2 n1 n0] scan_logic
.model scan_logic d_cosim(simulation="$ROOT/build/cosim/scan_cosim.so" delay=300p)

* READBACK
abridge_out [c5 c4 c3 c2 c1 c0 large inject done valid r5 r4 r3 r2 r1 r0 n4 n3 n2 n1 n0]
+ [c5_a c4_a c3_a c2_a c1_a c0_a large_a inject_a done_a valid_a r5_a r4_a r3_a r2_a r1_a r0_a
+ n4_a n3_a n2_a n1_a n0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=200p t_fall=200p)

.control
save c5_a c4_a c3_a c2_a c1_a c0_a large_a inject_a done_a valid_a r5_a r4_a r3_a r2_a r1_a r0_a
+ n4_a n3_a n2_a n1_a n0_a
tran 1n 100u

let code_value = 32*c5_a + 16*c4_a + 8*c3_a + 4*c2_a + 2*c1_a + c0_a
let result_value = 32*r5_a + 16*r4_a + 8*r3_a + 4*r2_a + 2*r1_a + r0_a
let count_value = 16*n4_a + 8*n3_a + 4*n2_a + 2*n1_a + n0_a

* CODE OUTSIDE TEST MODE
meas tran code_reset find code_value at=300n
meas tran code_written find code_value at=900n
meas tran code_after_exit find code_value at=33u
meas tran code_at_end find code_value at=99.5u
meas tran large_written find large_a at=900n

* COUNTS AS EACH CODE FINISHES
meas tran end_code5 when code_value=7.5 rise=1 td=2u
meas tran end_code10 when code_value=12.5 rise=1 td=2u
meas tran end_scan when done_a=0.5 rise=1
let sample_code5 = end_code5 + 5n
let sample_code10 = end_code10 + 5n
let sample_scan = end_scan + 5n
meas tran count_code5 find count_value at=$&sample_code5
meas tran count_code10 find count_value at=$&sample_code10
meas tran count_code15 find count_value at=$&sample_scan
meas tran result find result_value at=$&sample_scan
meas tran valid find valid_a at=$&sample_scan
meas tran end_dead when done_a=0.5 rise=2
meas tran end_stuck when done_a=0.5 rise=3
let sample_dead = end_dead + 5n
let sample_stuck = end_stuck + 5n
meas tran valid_dead find valid_a at=$&sample_dead
meas tran valid_stuck find valid_a at=$&sample_stuck
let scan_us = end_scan * 1e6
echo "scan_us = $&scan_us"
.endc

.end
