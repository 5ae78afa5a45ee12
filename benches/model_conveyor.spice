* Conveyor and TIA on their own, for the channel model. scripts/model_scan.py includes this
* after the corner's header and cells and sets threshold, and for the large-SiPM setting large
* and csipm after it. The core is the drawn one where the run has it. The blocks are joined
* here as the channel joins them, each with its next stage.

.include benches/sipm.spice
.param large=0
.param csipm=35p

vdd vdd 0 {vdd}

* SETTING
* The register's bit through 1 kOhm, as in the tester's pins
vlarge large_drive 0 {vdd * large}
rlarge large_drive large 1k

* CONVEYOR AND TIA, SIPM REMOVED
* Test currents into in (input admittance, regulator gain) and out of out (transimpedance)
iref vdd iref 10u
xbias iref nb1 pb1 nb2 nbs pb3 nb3 pb4 vdd 0 bias
xcore in in vfb out vt vdd 0 nb1 pb1 nb2 large core
xservo out vfb vdd 0 nbs servo
xinjector in tp inject vdd 0 injector
xpad in vdd 0 inpad
vtp tp_drive 0 0
rtp tp_drive tp 50
vinject inject 0 0
itest_in 0 in dc 0 ac 1
itest_out out 0 dc 0 ac 0
xdisc vt vth hit vdd 0 pb4 disc
vth vth_drive 0 {threshold}
rth vth_drive vth 20k
cth vth 0 1p
cw_vt vt 0 20f

* THE SAME WITH THE SIPM AND THE DAC AT CODE 5, FOR NOISE
iref_n vdd iref_n 10u
xbias_n iref_n nb1_n pb1_n nb2_n nbs_n pb3_n nb3_n pb4_n vdd 0 bias
xcore_n in_n in_n vfb_n out_n vt_n vdd 0 nb1_n pb1_n nb2_n large core
xservo_n out_n vfb_n vdd 0 nbs_n servo
xinjector_n in_n tp inject vdd 0 injector
xpad_n in_n vdd 0 inpad
xsipm_n in_n 0 idle sipm csipm={csipm}
vidle idle 0 dc 0 ac 1
xdisc_n vt_n vth_n hit_n vdd 0 pb4_n disc
cw_vt_n vt_n 0 20f
xthdac_n code5_n code4_n code3_n code2_n code1_n code0_n vth_n vdd 0 pb3_n nb3_n thdac
cw_vth_n vth_n 0 20f
vcode_high code_high 0 {vdd}
rcode5_n 0 code5_n 1k
rcode4_n 0 code4_n 1k
rcode3_n 0 code3_n 1k
rcode2_n code_high code2_n 1k
rcode1_n 0 code1_n 1k
rcode0_n code_high code0_n 1k

.control
* REST LEVELS
op
let vt_rest_mv = 1e3 * v(vt)
let in_rest_mv = 1e3 * v(in)
echo "vt_rest_mv = $&vt_rest_mv"
echo "in_rest_mv = $&in_rest_mv"

* INPUT ADMITTANCE AND TRANSIMPEDANCE
* Written over 1 MHz to 1 GHz for scripts/model_scan.py, which fits the model's conveyor and
* TIA to them over the pulse's band.
set wr_singlescale
ac dec 40 1meg 1g
let admittance = 1 / v(in)
let admittance_re = real(admittance)
let admittance_im = imag(admittance)
wrdata admittance.txt admittance_re admittance_im

alter @itest_in[acmag] = 0
alter @itest_out[acmag] = 1
ac dec 40 1meg 1g
let transimpedance_re = real(v(vt))
let transimpedance_im = imag(v(vt))
wrdata transimpedance.txt transimpedance_re transimpedance_im

* NOISE AT THE COMPARATOR INPUT WITH THE SIPM
noise v(vt_n, vth_n) vidle dec 20 10k 10g
* the integrated plot is the current one here
let noise_uv = 1e6 * onoise_total
echo "noise_uv = $&noise_uv"
.endc
