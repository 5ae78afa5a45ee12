lewrgc SiPM timing channel
==========================

lewrgc is one timing channel of a TOF-PET readout ASIC in IHP SG13G2 (sg13_lv MOS, one 1.2 V
supply). It holds the cathode of a silicon photomultiplier at low impedance with a regulated
common-gate current conveyor, passes the current pulse through a coupling capacitor into a PMOS
current-mirror transimpedance stage on an rppd resistor, and compares the resulting voltage
``vt`` with a threshold ``vth`` from a 6-bit current-steering DAC on a matched rppd resistor. The
leading-edge discriminator's output ``hit`` goes to the ASIC's time-to-digital converters. A 1 pF
injector and the test-mode scan logic let a production tester find the threshold code at which
a 1 p.e.-equivalent charge fires half of the time, so the part can be binned.

We use the conveyor and the leading-edge scheme of the TOFPET2 ASIC ("TOFPET2: a
high-performance ASIC for time and amplitude measurements of SiPM signals in time-of-flight
applications", sections 2 and 3), at a lower power and with a threshold step of 0.1 p.e.

Block diagram
-------------

::

                tp   inject
                 |     |
             [injector]                            code[5:0]
                 |                                     |
     SiPM ---- in/sense --[core: conveyor -- out -- Cc -- TIA]-- vt --+    [thdac]-- vth
                                 |   ^                                |       |
                              out|   |vfb                           [disc]----+
                              [servo]                                  |
                                                                      hit --> [scan] --> code, inject, result
     iref --> [bias] --> filtered bias lines to every block

The core (conveyor, Cc, TIA and R_T) is drawn. It measures 16,660 um2.

.. image:: img/core_layout.png
   :width: 500

Pins
----

============  =========  ==========================================================================
Pin           Direction  Function
============  =========  ==========================================================================
in            analog     SiPM cathode; the anode goes to the SiPM bias
tp            analog     test-charge level, referred to the channel's vss
inject        input      test-charge strobe; a rising edge injects C_inj times the tp level
code[5:0]     input      threshold DAC code, from the scan logic
large         input      large-SiPM setting, from the logic's configuration register
hit           output     discriminator output, high for about 30 ns per event
iref          input      10 uA reference current into the bias block
vdd, vss      supply     1.08 to 1.32 V
============  =========  ==========================================================================

The scan logic (rtl/scan.sv) sits beside the channel on the same supply and drives ``code``,
``large`` and ``inject``.

Electrical characteristics
--------------------------

Every figure below comes from one ``.ci/run`` on a clean clone (commit d0b06a4, 2026-12-21),
which ran ``signoff run`` on each configuration in signoff/ and ended SIGNOFF PASS for all
three. The channel rows ran on the core as extracted by Magic from the drawn layout
(capacitance only) with the other five blocks as hand-written SPICE. Sign-off's own table calls
these rows "met on the schematic" because the channel still holds schematic blocks. The model
rows compare the real-number model with that same transistor channel. The logic rows ran the
RTL with the model in Icarus, and the flow rows come from the routed netlist of the kit's
OpenROAD flow.

Corners: tt is 1.2 V and 27 C, ss_cold is 1.08 V and 0 C, ss_hot is 1.08 V and 70 C (both on
worst-case passives), and ff_cold is 1.32 V and 0 C (on best-case passives).

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 28 12 10 10 10 10 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - jitter, 1 p.e. from 35 pF at code 5 (ps)
     - at most 80
     - 34.9
     - 33.4
     - 43.7
     - 29.5
     - extracted core, .noise over slew
   * - zin, input impedance at 10 MHz (Ohm)
     - at most 40
     - 25.1
     - 24.4
     - 34.3
     - 20.1
     - extracted core
   * - pulse_hits, eight 1 p.e. pulses at 600 kHz
     - exactly 8
     - 8
     - 8
     - 8
     - 8
     - extracted core, seeded noise estimate
   * - pulse_quiet, hits in 2 us without input
     - none
     - 0
     - 0
     - 0
     - 0
     - extracted core, seeded noise estimate
   * - offset, threshold sigma before trim (p.e.)
     - at most 0.25
     - 0.078
     -
     -
     -
     - extracted core, 30 mismatch samples
   * - power (mW)
     - at most 0.9
     - 0.517
     -
     -
     -
     - extracted core
   * - function_tt, highest code that 1 p.e. fires
     - 9 to 11
     - 10
     -
     -
     -
     - extracted core
   * - function_corners, scan decisions missed
     - none
     - 0
     - 0
     - 0
     - 0
     - extracted core with co-simulated logic
   * - stability_rcg, worst of three loads (deg)
     - at least 45
     - 57.1
     - 60.1
     - 61.2
     - 53.8
     - extracted core
   * - stability_servo, worst of three loads (deg)
     - at least 45
     - 75.4
     - 75.2
     - 76.9
     - 73.1
     - extracted core
   * - startup, settling after a 10 us supply ramp (us)
     - at most 50
     - 7.8
     - 11.8
     - 10.4
     - 4.6
     - extracted core
   * - scan_agreement, model scan against transistors (codes)
     - at most 2
     - 1
     - 0
     - 0
     - 0
     - model against extracted core
   * - model_peak, 1 p.e. peak at vt, model against transistors (%)
     - at most 10
     - 0.96
     - 0.02
     - 0.47
     - 1.82
     - model against extracted core
   * - model_peak_close (stretch, %)
     - at most 5
     - 0.96
     - 0.02
     - 0.47
     - 1.82
     - model against extracted core
   * - logic_bench, failures of 42 cases
     - none
     - 0
     -
     -
     -
     - RTL with the model, Icarus
   * - logic_reset, unknown outputs after reset
     - none
     - 0
     -
     -
     -
     - RTL, Icarus
   * - flow_violations
     - none
     - 0
     -
     -
     -
     - routed netlist
   * - slack_slow, slack_fast (ns), 5 % derate
     - not negative
     - 0.253, 0.106
     -
     -
     -
     - routed netlist, slow and fast libraries
   * - jitter_320p, 1 p.e. from 320 pF in the large setting (stretch, ps)
     - at most 200
     - 130.3
     -
     -
     -
     - extracted core

The 320 pF row runs in the large-SiPM setting, which the jitter bench takes for the 320 pF
array. The section on that setting below gives its rows at every corner.

.. list-table:: Rows of our own
   :header-rows: 1
   :widths: 28 12 10 10 10 10 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - stability_disc, idle clamp of the discriminator, worst of codes 3 to 9 (deg)
     - at least 45
     - 56.3
     - 63.2
     - 68.9
     - 52.4
     - extracted core
   * - zin_low_supply, vdd 30 mV under 1.08 V (Ohm)
     - at most 40
     -
     - 25.7
     - 35.1
     -
     - extracted core
   * - input_clamp, lowest ``in`` in a 511 keV LYSO pulse (mV)
     - at least -300
     - -161
     - -79
     - -196
     - -148
     - extracted core
   * - dac_steps, smallest DAC step over 30 mismatch samples (mV)
     - at least 2
     - 3.17
     -
     -
     -
     - schematic DAC
   * - startup_quiet, hits during and after a 10 us supply ramp
     - none
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - two_pulse_code2, two_pulse_code3, hits from two 1 p.e. pulses 1 us apart
     - exactly 2
     - 2, 2
     - 2, 2
     - 2, 2
     - 2, 2
     - extracted core
   * - scan_threshold_write, scan_large_write, scan_live_valid, scan_dead_valid, scan_stuck_valid
     - as the logic requires
     - met
     -
     -
     -
     - co-simulated logic

signoff/hot.toml holds the channel and the discriminator at the hot corners of each skew, where
V(in) rests lowest, the pair's gm is least and the one-shot's nodes leak most. There ff_hot is
ff at 1.32 V, ff_hot_low ff at 1.08 V, sf_hot sf at 1.08 V, fs_hot fs at 1.32 V and fs_hot_low
fs at 1.08 V, all at 70 C, with the passives of the process's locked corner (typical for sf and
fs at 1.08 V).

==========================================================  ==============  =====================================
Row                                                         Limit           Value
==========================================================  ==============  =====================================
disc_ramp_hot, hits from one slow crossing                  exactly 1       1 at ff_hot, sf_hot and fs_hot
disc_level_hot, hits from a level held 10 us                exactly 1       1 at ff_hot, sf_hot and fs_hot
pulse_hits_hot, eight 1 p.e. pulses at 600 kHz              exactly 8       8 at ff_hot_low, ff_hot and fs_hot_low
peak_hot, 1 p.e. peak at ``vt`` (mV)                        at least 35     35.2, 37.8 and 35.1
input_clamp_hot, lowest ``in`` in a 511 keV pulse (mV)      at least -300   -269, -260 and -254
two_pulse_code2_hot, two_pulse_code3_hot                    exactly 2       2 at ff_hot, sf_hot and fs_hot
two_pulse_code3_mismatch, 30 samples at each corner         exactly 2       2 in all 60, at ff_hot and sf_hot
==========================================================  ==============  =====================================

The model_scan bench also gives, in the same run:

============================================  ======  ========  ========  ========
Figure                                        tt      ss_cold   ss_hot    ff_cold
============================================  ======  ========  ========  ========
1 p.e. peak at vt, transistors (mV)           42.0    44.6      42.5      40.7
1 p.e. peak at vt, model (mV)                 41.6    44.6      42.3      40.0
tp level of the 1 p.e.-equivalent (mV)        48.7    47.4      52.6      47.8
threshold code of that charge, transistors    10      9         9         10
the same from the model's scan                9       9         9         10
overdrive a 1 p.e. pulse needs (mV)           5.63    6.02      6.18      5.82
============================================  ======  ========  ========  ========

The tp level's sensitivity is 2.10 % of the 1 p.e. peak per mV at tt (injcal bench,
``signoff sim signoff/lewrgc.toml injcal --corner tt`` on 2026-12-21, extracted core), so a
tester should hold ``tp`` to about 0.5 mV for 1 % of charge.

Large-SiPM setting
------------------

A 320 pF array turns the regulator's series noise into current through its own capacitance,
and that noise sets the jitter. The ``large`` bit (``thr_large``, written with the threshold
code) adds a second IB2 and a second M2, equal to the first, so the regulator's current and
gm2 double at the same densities while V(in) and IB2's headroom stay as they are. The second
M2 is switched at its source and the second IB2 at its drain, and a capacitor from the buffered
bit to pb1 returns the charge that the switched drain moves on that filtered line. The setting
costs 0.16 mW and is meant for the 320 pF array, where its jitter at the half-peak code is
130 ps at tt against 206.4 ps in the default setting (``make settings``, below). Use it with the
threshold at the code nearest half of the 1 p.e. peak: 4 at tt and ss_cold, 3 at ss_hot and 5
at ff_cold.

The rows below come from the CI run above, on the extracted core. The settling time is the
time after a write of the bit until ``vt`` stays within 1 mV and ``in``, ``out`` and ``vth``
within 10 mV of their new levels, with the 320 pF SiPM idle at code 4, for the larger of
setting and clearing the bit.

.. list-table:: Rows of the large setting
   :header-rows: 1
   :widths: 28 12 10 10 10 10 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - jitter_320p_corners, 1 p.e. from 320 pF at the half-peak code (ps)
     - at most 200
     - 130.3
     - 122.4
     - 161.9
     - 111.1
     - extracted core, .noise over slew
   * - the half-peak code there, and the 1 p.e. peak (mV)
     -
     - 4, 31.0
     - 4, 33.0
     - 3, 29.0
     - 5, 31.7
     - extracted core
   * - power_large (mW)
     - at most 0.9
     - 0.673
     -
     -
     -
     - extracted core
   * - stability_rcg_large, worst of three loads (deg)
     - at least 45
     - 54.4
     - 56.7
     - 58.1
     - 51.3
     - extracted core
   * - stability_servo_large, worst of three loads (deg)
     - at least 45
     - 75.6
     - 75.1
     - 76.9
     - 73.5
     - extracted core
   * - zin_large, input impedance at 10 MHz (Ohm)
     - at most 40
     - 20.9
     - 21.6
     - 29.2
     - 16.4
     - extracted core
   * - pulse_large, pulse_large_quiet, eight pulses from 320 pF, then 2 us without input
     - 8, none
     - 8, 0
     - 8, 0
     - 8, 0
     - 8, 0
     - extracted core, seeded noise estimate
   * - setting_settle, settling after a change of setting (us)
     - at most 20
     - 0.63
     - 0.52
     - 0.73
     - 0.62
     - extracted core
   * - setting_quiet, hits after settling
     - none
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - model_peak_large, 1 p.e. peak from 320 pF, model against transistors (%)
     - at most 10
     - 1.69
     -
     -
     -
     - model against extracted core

The two settings side by side, from the same run unless named. The phase margins are those
of the regulation loop with no SiPM, the 35 pF SiPM and the 320 pF SiPM, then the servo's
worst of the three.

=================================================  ==================  ==================  ==================  ==================
Figure                                             tt                  ss_cold             ss_hot              ff_cold
                                                   default / large     default / large     default / large     default / large
=================================================  ==================  ==================  ==================  ==================
power (mW)                                         0.517 / 0.673
jitter, 35 pF at code 5 (ps)                       34.9 / 27.4         33.4 / 26.7         43.7 / 34.7         29.5 / 22.9
jitter, 320 pF at the half-peak code (ps)          206.4 / 130.3       189.6 / 122.4       252.6 / 161.9       165.5 / 111.1
input impedance at 10 MHz (Ohm)                    25.1 / 20.9         24.4 / 21.6         34.3 / 29.2         20.1 / 16.4
regulation loop, no SiPM (deg)                     57.1 / 54.4         60.1 / 56.7         61.2 / 58.1         53.8 / 51.3
regulation loop, 35 pF (deg)                       64.4 / 60.3         66.8 / 62.9         70.8 / 66.8         59.8 / 55.7
regulation loop, 320 pF (deg)                      90.7 / 96.6         90.7 / 98.5         93.7 / 104.6        88.2 / 90.4
servo, worst of three loads (deg)                  75.4 / 75.6         75.2 / 75.1         76.9 / 76.9         73.1 / 73.5
=================================================  ==================  ==================  ==================  ==================

The 35 pF jitter in the large setting and the 320 pF jitter in the default one come from
``make settings`` (doc/records/settings.txt, 2026-12-21, extracted core). The default setting
misses the 320 pF limit of 200 ps at tt and ss_hot. The 35 pF SiPM gains from the large setting
too, 27.4 ps against 34.9 ps at tt, for the same 0.16 mW.

After a write of ``large`` the channel settles within 0.8 us at every locked corner, and the
change itself gave one to three hits in that time (setting_change bench). Wait 2 us after a
change of setting before taking hits, and discard any hit in that time. The bit holds through a
scan, and reset returns the channel to the default setting.

Discriminator hysteresis and release
------------------------------------

The discriminator's hysteresis current flows while ``trip`` is high and the one-shot is armed
or firing. While ``hit`` is high the release level lies the busy hysteresis under the trip
point, so noise on the 13.9 ns tail cannot retrigger. Once ``hit`` falls only the rest
hysteresis left by the idle clamp and the Schmitt trigger remains, and a resting ``vt`` at
code 2 lies under the release level, so the channel without mismatch rearms at every code
from 2 up. The rest hysteresis is under two sigmas of the noise at the comparator input, so
a slow falling crossing with noise can refire the rearmed one-shot (signoff/pending).

The busy hysteresis comes from the disc_block bench (the discriminator alone on its fixture),
and the rest of the table from the disc_release bench, which lifts ``vt`` of the whole channel
through the code-2 level and back with a slow current ramp. The release margin is two DAC steps
less the rest hysteresis. The release gap is the measured distance from the resting ``vt`` up to
the release level at code 2, which also holds the comparator's early trip. Each figure is from
``signoff sim`` of that bench at that corner, with signoff/lewrgc.toml at the locked corners and
signoff/hot.toml at the hot ones, on the extracted core with schematic blocks. The runs were
repeated on the core with the large setting's devices (2026-12-21) and gave the same figures. ff_hot is ff at 1.32 V, sf_hot sf at 1.08 V
and fs_hot fs at 1.32 V, all at 70 C.

==========================  ======  ========  ========  ========  ======  ======  ======
Figure (mV)                 tt      ss_cold   ss_hot    ff_cold   ff_hot  sf_hot  fs_hot
==========================  ======  ========  ========  ========  ======  ======  ======
busy hysteresis             7.51    6.83      8.61      7.33      9.95    12.81   7.65
rest hysteresis             1.03    1.02      1.71      0.80      2.06    2.54    1.53
trip point under ``vth``    0.82    0.43      1.70      0.48      2.16    4.27    1.37
DAC step, code 2 to 3       3.80    4.03      4.20      3.40      3.54    4.18    3.57
release margin              6.56    7.03      6.68      6.00      5.02    5.83    5.61
release gap                 5.81    6.66      5.03      5.60      2.94    1.61    4.32
==========================  ======  ========  ========  ========  ======  ======  ======

In the CI run the two_pulse bench (two 1 p.e. pulses 1 us apart) gave two hits at code 2 and
two at code 3 at all seven corners. In disc_block at sf_hot the pair's ``vt`` side has only 70
to 80 mV from source to drain, so its gm is about half that at tt. The same currents then give
the widest hysteresis and the earliest trip, and the release gap is smallest there.

In the CI run, 30 mismatch samples at code 3 (``two_pulse_code3_mismatch`` in
signoff/hot.toml) gave two hits in every sample at ff_hot and at sf_hot. Code 2 has no mismatch
row yet. A recorded run of 30 samples at sf_hot with both codes (``signoff sim signoff/hot.toml
two_pulse --corner sf_hot --samples 30 --at with_code2=1``, 2026-12-21, on the core before
the large setting's devices were added) gave two hits at code 3
in every sample, but at code 2 two samples rested tripped and gave none, two fired a third
time as ``vt`` recovered from a pulse, and in one the transient stopped with "timestep too
small" at 1.44 us. At sf_hot the release level lies only 1.6 mV over the
resting ``vt``, while the threshold spreads by about 3 mV rms between samples before trim, so
we do not recommend code 2 on an untrimmed channel. signoff/pending lists the case.

Curves
------

``make plots`` draws these from the curves and thdac_block benches at the four locked corners,
on the extracted core with schematic blocks, and from the model's full scan (scripts/plots.py is
their generator). The drawn core comes from ``make core-png``.

.. image:: img/pulse.png
   :width: 500

The 1 p.e. pulse from the 35 pF SiPM at ``vt``, with ``vth`` at code 5 and ``hit``.

.. image:: img/zin.png
   :width: 500

Input impedance against frequency, injector attached and SiPM removed. Its shape under 1 MHz
is not a mode of the channel. A current into ``in`` moves ``out`` by kilo-ohms,
and ``out`` reaches back to ``in`` by two paths of opposite sign. Through M1 it raises the
impedance near the servo's crossover, and through the load's gate-drain capacitance onto the
filtered pb1 line it moves IB2's current, which shifts V(in) by -0.29 to -0.33 V per V of pb1
from 100 kHz to 10 MHz. Where the second path cancels the first the curve dips. The ``make
zin_paths`` record gives, on the extracted core:

========================================  ======  ========  ========  ========
Figure                                    tt      ss_cold   ss_hot    ff_cold
========================================  ======  ========  ========  ========
lowest impedance, 0.2 to 5 MHz (Ohm)      16.6    16.2      25.2      13.3
at (MHz)                                  0.2     0.2       0.2       0.33
highest with pb1 held (Ohm)               43.4    43.7      60.4      34.3
highest with ``out`` held (Ohm)           14.6    12.6      18.0      12.9
========================================  ======  ========  ========  ========

At tt and the slow corners the two paths nearly balance and the curve has no dip, so its
lowest value lies at the band's lower edge. With ``out`` held for AC the curve is flat, so both paths
run through ``out``. The servo keeps
73 degrees or more of margin with each SiPM load (``stability_servo``), and in the ``make
servo_kick`` record a 1 uA step into ``in`` moves ``vfb`` by 3.2 to 3.3 mV with a single turning point
1 % over its final value, with the SiPM removed and with the 35 pF SiPM, at tt and ff_cold.

.. image:: img/loop.png
   :width: 500

Regulation loop gain with the 35 pF SiPM, opened at ``sense``.

.. image:: img/dac.png
   :width: 500

DAC transfer, ``vth`` against code 0 to 63.

.. image:: img/scurve.png
   :width: 500

Hit fraction against code in the model's full scan of eight 1 p.e.-equivalent injections a code,
with the model's typical parameters (those of the ``model_scan`` bench at tt). The model's noise
at ``vt`` is about 0.14 LSB rms, so the curve steps within one code.

.. image:: img/jitter.png
   :width: 500

Jitter of a 1 p.e. pulse against threshold code: the rms noise at ``vt`` from ``.noise`` over the
slew at each code's crossing. It rises steeply near the peak, so a threshold at 0.3 to 0.6 p.e.
keeps it near its floor.

.. image:: img/walk.png
   :width: 500

Time walk at code 5: delay of ``hit`` after the avalanche for 1 to 20 p.e.

Operating conditions
--------------------

================================  ===================  ==========================================
Condition                         Range                Note
================================  ===================  ==========================================
Supply vdd                        1.08 to 1.32 V       channel and logic on one supply
Temperature                       0 to 70 C
Reference current iref            10 uA
SiPM                              35 pF (320 pF)       bench network after TOFPET2, section 2
Bench clock of the scan logic     50 MHz
Supply ramp at power-up           10 us                iref and the code rise with vdd
================================  ===================  ==========================================

The start-up rows hold for that ramp, with settling counted from its end until ``in``, ``out``,
``vt`` and ``vth`` stay within 10 mV. In single runs on the extracted core (35 pF SiPM idle,
code 5), of which no record is kept, a 100 ns ramp fired the channel while it settled at ss_cold
and ss_hot and it settled later, and a reference current that arrived after vdd, or a dropout of
the supply, also fired it at tt and ss_cold. Discard hits until the channel has settled.

The locked corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 70 C) and
ff_cold (1.32 V, 0 C), with the slow corners on worst-case passives and the fast one on
best-case passives. ``make crossed`` adds nine crossed corners (doc/records/crossed.txt).

Test-mode registers
-------------------

The scan logic is clocked by the tester's bench clock and gated outside test mode. Its inputs
come from the tester's registers.

=============  =====  ==========================================================================
Signal         Bits   Function
=============  =====  ==========================================================================
thr_code       6      threshold code outside test mode, written by a ``thr_load`` strobe
thr_large      1      large-SiPM setting, written with ``thr_code`` by the same strobe
thr_load       1      writes ``thr_code`` and ``thr_large``; works with test_en low
test_en        1      starts a scan when raised; dropping it ends the scan within three clocks
n_inject       5      injections per code, 1 to 31; 0 ends the scan at once with valid low
code_start     6      first code of the scan
code_stop      6      last code; a start above the stop ends the scan at once with valid low
code_step      6      code step; 0 is taken as 1
=============  =====  ==========================================================================

=============  =====  ==========================================================================
Output         Bits   Function
=============  =====  ==========================================================================
code           6      DAC code; the scan code in test mode, the threshold register otherwise
large          1      the large-SiPM setting to the channel; a scan leaves it as written
inject         1      test-charge strobe, 300 ns high, 1 us apart
done           1      the scan has ended
result         6      first code at which fewer than half of the injections fired, after an
                      earlier code reached half
valid          1      ``result`` holds such a code
count          5      hits of the last finished code
=============  =====  ==========================================================================

The threshold register resets to code 5 (0.5 p.e.) and the setting to the default (``large``
low). In test mode the logic waits 2 us after each
code change, fires ``n_inject`` injections 1 us apart and counts the hits. A hit is captured by a
flop clocked by ``hit`` and cleared between injections, and reaches the clock domain through a
two-flop synchroniser. In the flow's constraints that flop has a clock of its own on ``hit``,
and each crossing between it and ``clk`` is bounded to half a clock period, datapath only.

In the CI run the kit's OpenROAD flow (flow/run.sh) placed and routed the logic as 515 cells on a
160 um square die, 53 of them flip-flops. Its ``violations`` count adds the detailed router's DRC
report, the antenna check after the last routing pass, KLayout's DRC and the slew, capacitance,
fanout and constraint checks at both libraries. KLayout's 15 density and coverage items are left
out of it, because those rules are judged on the whole chip after its fill. Both libraries are
timed on the same extracted parasitics.

Scan procedure for binning
--------------------------

1. Load the idle 35 pF SiPM equivalent on ``in``, set ``tp`` to the 1 p.e.-equivalent level
   (``tp_1pe_mv`` in the table above, about 48 mV at tt), and reset the logic.
2. Set ``n_inject`` to 8, ``code_start`` to 0, ``code_stop`` to 63 and ``code_step`` to 1, and
   raise ``test_en``. A full scan takes about 640 us at 50 MHz.
3. Wait for ``done``. With ``valid`` high, ``result`` is the 50 % code of the 1 p.e.-equivalent
   charge. A dead channel, or one stuck high, ends with ``valid`` low.
4. Drop ``test_en``. Bin on ``result``, which lies about 10 codes above zero at tt and moves
   with the channel's gain against its DAC.
5. Write the working threshold with ``thr_load`` (code 5 for 0.5 p.e. at typical gain).

The model's scan reports 9 at tt against the transistor threshold code of 10 (see below), so a
bin limit set from the model is one code low at typical.

Channel model
-------------

model/channel.sv is a real-number SystemVerilog model of the channel for the full 64-code scan,
which is too long for the transistors. It solves the SiPM network on the conveyor's input
admittance, the TIA's transimpedance, the injector's charge from the tp level, the DAC, and the
discriminator's trip, hysteresis, delay against overdrive, width and dead time, with one seeded
gaussian noise draw at ``vt`` per pulse. The ``model_scan`` bench (scripts/model_scan.py) runs
each block on its own at the corner, fits the conveyor's admittance and the TIA's transimpedance
over 10 to 300 MHz, drives the discriminator alone with the model's pulse, and passes every
figure to the model as a plusarg. It then runs the transistor channel for the 1 p.e. peak and
the threshold code of the 1 p.e.-equivalent injection, and the model with the scan logic for
the full scan. No parameter is taken from the whole channel, whose peak and threshold code are
what the model is held to. The transistor channel is superlinear at 1 p.e. while the model is
linear, so the model's injected peak reads 7 to 10 % low and its scan one code low at some
corners.
