Design review
=============

The channel plan was reviewed before design work by reviewers who had only the requirements
and the plan. They worked concrete cases by hand (headroom, range, stability and start-up at the
worst corner, the logic's sequences, run time) and reported faults that they could show. A second
reading of the plan found three more cases. The plan was fixed as below, and each row names the
bench, test or recorded run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Jitter budget left out IB2's noise and took the SiPM as a plain 35 pF: 81 to 104 ps.
     - high
     - Benches and the model use the SiPM network of the TOFPET2 paper (section 2, table 1). IB2,
       the input sink and the TIA are counted, and every bias line is RC-filtered.
     - ``jitter`` row at every corner; ``make sipm_compare`` records network against plain 35 pF.
   * - Regulation loop compensated for a plain 35 pF: 41 degrees with the network SiPM, 27 degrees
       with the SiPM removed, while the input impedance row still passed.
     - high
     - Dominant pole at M1's gate (C12 with Cgs1 and Cgd2 about 1 pF), margin held with three
       loads, Q formula corrected.
     - ``stability_rcg`` (worst of no SiPM, 35 pF, 320 pF); ``make kick`` records an injector
       step with the SiPM removed.
   * - The discriminator's PMOS pair cannot switch a plain inverter at code 5.
     - high
     - Gain stage is an NMOS device matched to the load mirror with a pb4 current-source load.
     - ``pulse_hits``, ``function_corners``.
   * - Hysteresis of 0.05 to 0.1 p.e. lets noise on the 13.9 ns tail retrigger.
     - high
     - Hysteresis 0.1 to 0.2 p.e. and a one-shot hold-off on ``hit``.
     - ``pulse_hits`` and ``pulse_quiet`` with seeded noise.
   * - Large pulses drive M1 into triode and ``in`` below vss.
     - high
     - Clamp on ``out``; recovery after 100 p.e. and a 511 keV LYSO pulse is a recorded run.
     - ``make large_pulses`` (result in doc/records, failures too).
   * - The power table counted the DAC at code 5, but a current-steering DAC draws full scale at
       every code.
     - medium
     - Full-scale DAC current in the budget. The TIA gain was later raised to k = 0.5 for jitter
       (see the failure notes), which the budget still holds.
     - ``power`` row at tt.
   * - Input impedance floor set at typical; it is 45 to 48 Ohm at ss_hot.
     - medium
     - gm1 (1 + A) well above 35 mS at tt.
     - ``zin`` row at ss_hot.
   * - The 1 p.e.-equivalent test charge is only 25 to 32 fC, so a mV on ``tp`` moves it by 4 %,
       and a slow comparator reports code 8 or 9 where the model says 10.
     - medium
     - ``tp`` is referred to the channel's vss; ``VTP_1PE`` and its sensitivity come from the
       ``injcal`` bench (49.2 mV and 2.1 % per mV at tt on the schematic, because the 1 p.e. peak
       at ``vt`` also holds much of the 13.9 ns tail); the comparator's delay against overdrive
       is a model parameter.
     - ``function_tt``, ``scan_agreement`` (model pending).
   * - Leaving test mode froze the DAC code; N = 0, no qualifying code and a wrapping counter had
       no defined result.
     - medium
     - Threshold register with reset value 5, ``valid``, a 7-bit code counter, exit completes the
       release.
     - ``cosim_smoke`` figures held by goals; the self-checking logic bench is pending.
   * - At 320 pF a 1 p.e. pulse does not reach code 5.
     - medium
     - The 320 pF threshold is the code nearest half of its own peak; a missing crossing is printed
       as a missed figure.
     - ``jitter_320p`` stretch row.
   * - CI would take 232 CPU-minutes.
     - medium
     - Noise only around each pulse and in the quiet window; circuit faults aimed at AC, DC and
       short transient benches; offset searched on short transients.
     - CI run time printed by ``.ci/run``.
   * - A dead or stuck channel gets a valid scan result (result 8 from code_start 8, N = 8, no hits).
     - medium
     - A code qualifies only after an earlier code of the same scan reached N/2 hits; otherwise
       ``valid`` stays low.
     - ``cosim_smoke`` dead and stuck scans held by goals.
   * - The threshold register had no clock outside test mode, so ``thr_code`` never reached the DAC.
     - medium
     - ``thr_load`` strobe; only the scan state is enable-gated, the threshold register always runs.
     - ``cosim_smoke`` threshold write with ``test_en`` low, held by a goal.
   * - At code 9 a 1 p.e. spike gives about 5 mV of overdrive for under 1 ns; the comparator cannot
       move the charge it needs.
     - high
     - The TIA is slowed so that the 1 p.e. peak at ``vt`` lasts several ns, and the first stage is
       clamped near its trip point at rest.
     - ``function_tt`` (highest firing code 9 to 11 at tt).

Review of the built channel
---------------------------

A second review read the landed netlists, benches and runs, and ran single benches at single
corners, some outside the locked four. Each finding below was reproduced with the shortest
simulation that shows it before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The discriminator fires two to four times on one slow crossing (10 mV/us through the
       code-5 level): ``disc_ramp_hits`` 4 at ff, 1.32 V, 70 C and 2 at sf, 1.08 V, 70 C.
       ``trip`` lingers at mid-rail, so the fire and dead-timer switches conduct together.
     - high
     - The detector output is regenerated by a Schmitt trigger, and the fire path, the dead
       timer and the hysteresis switch all take that one signal. A hold pair keeps the dead
       timer discharged while ``trip`` stays high.
     - ``disc_ramp_hot`` and ``disc_level_hot`` (a level held 10 us over threshold) in
       signoff/disc_hot.toml at ff 1.32 V, sf 1.08 V and fs 1.32 V, all at 70 C.
   * - Input impedance has 25 to 30 mV of supply margin at the slow corners: 40.9 Ohm at
       ss_cold and 40.4 Ohm at ss_hot with vdd at 1.05 V.
     - medium
     - M2 is four times as wide (240 um), which lowers V(in) by about 40 mV and raises gm2,
       and IB2 moved to L = 2 um at the same current.
     - ``zin_low_supply`` (ss_cold and ss_hot at 1.05 V) and ``zin`` at every corner.
   * - The comparator's idle clamp is a loop with about 21 degrees of margin, and no bench
       showed it.
     - medium
     - About 60 fF on ``second`` pulls the crossover below the follower's pole.
     - ``stability_disc``, the worst of codes 3 to 9 at every corner.
   * - The stability bench excited the regulation loop and the servo of one channel in the
       same AC run, so the servo margin read 11 to 15 degrees high.
     - medium
     - Each loop is opened in a channel of its own.
     - ``stability_servo``.
   * - The kick record's 28 % rebound came from the injector's slow switch, not from ringing.
     - medium
     - The kick is a 1 V step with a 100 ps edge from a 50 Ohm tester source through a
       0.26 pF probe capacitor, and the record gives the ringing frequency and the decay of
       successive peaks.
     - ``make kick`` at tt and ff_cold (doc/records/kick.txt, 2026-12-21): rings at 181 and
       213 MHz, the second peak 0.15 and 0.16 of the first.
   * - ``function_tt`` sat at 9, the lower edge of its band.
     - medium
     - The DAC unit was narrowed from 1.68 to 1.49 um, the middle of the widths that give 10
       at tt on the extracted core.
     - ``function_tt``; ``make threshold`` records the highest firing code at the locked
       corners (10, 10, 9 and 11 at tt, ss_cold, ss_hot and ff_cold).
   * - The scan deck applied -30 V of SiPM bias at t = 0 under ``uic``, which drove ``in`` far
       below vss in the first steps.
     - low
     - The bias ramps over 6 us behind the board's 100 Ohm and 10 nF filter.
     - ``channel_scan`` prints the lowest level of ``in`` before test mode.
   * - A 511 keV LYSO pulse drives ``in`` to -916 mV and ``out`` below vss.
     - high
     - An input clamp in the core, off at rest, feeds the array current from vdd. The bench
       pad carries the kit's 2 kV ESD diodes.
     - ``input_clamp`` at every corner; ``make large_pulses`` records the recovery.
   * - A model parameter taken from the whole channel, such as the DAC code that fires, would
       make the model's agreement with the transistors hold by construction.
     - high
     - The model_scan bench runs each block on its own, joined to its neighbours as the channel
       joins them but never through the channel's own netlist, and fits the model to those runs
       only. The tp level is the stimulus that both get.
     - ``scan_agreement`` and ``model_peak`` at every corner; the planted fault that feeds the
       DAC from the wrong bias line in the channel moves the transistor code by 6 while the
       model holds.
   * - With only the slow-ramp trip (0.5 mV under ``vth``) the model fires a 1 p.e. spike about
       1.5 codes higher than the transistors, which need 5.7 to 6.2 mV over the trip.
     - medium
     - The model_scan bench drives the discriminator alone with the model's own injected pulse
       and finds the overdrive that fires, which the model applies to every pulse.
     - ``scan_agreement`` (at most 1 code at every corner).
   * - The hit capture flop is clocked by ``hit``, asynchronous to the bench clock; a clock group
       would leave the crossing untimed.
     - medium
     - The flow's constraints give ``hit`` its own clock (40 ns, 10 ns high, the discriminator's
       hold-off) and bound each crossing to half a clock period, datapath only, with the hold
       checks cut. ``test_en`` gets the same bound into its synchroniser.
     - ``flow_violations``, ``slack_slow``, ``slack_fast``.


Review of the channel after the specification was built
--------------------------------------------------------

A third review read the landed netlists, the extracted core and the benches, and ran single
benches at single corners, locked and crossed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At low codes the discriminator stays tripped after one hit. At sf, 1.08 V, 70 C two
       1 p.e. pulses 1 us apart give one hit at code 3 and none at code 2, because the release
       level lies the whole hysteresis (13.1 mV there) under ``vth`` and the resting ``vt``
       stays inside the band, so the dead timer never rearms. The production scan cannot show
       it, since the injector's release pulls ``vt`` down after every injection.
     - high
     - The hysteresis current flows only while ``trip`` is high and the one-shot is armed or
       firing, so once ``hit`` falls the release level is back within 0.6 to 2.6 mV of the trip
       point. The current is steered rather than switched, so pb4 sees no kick.
     - ``two_pulse_code2`` and ``two_pulse_code3`` at the locked corners;
       ``two_pulse_code2_hot``, ``two_pulse_code3_hot`` and ``two_pulse_code3_mismatch`` (30
       samples each at ff 1.32 V and sf 1.08 V, 70 C, where the release margin is least) in
       signoff/hot.toml.
   * - The input clamp leaked tens of uA into ``in`` at fast hot corners, because its gate was
       referred to vss while V(in) is lowest there, and its 0.13 um device at 1.1 V of VDS saw
       more threshold lowering than its reference. At ff, 1.08 V and 1.32 V, 70 C the servo
       railed, the 1 p.e. peak at ``vt`` fell to about 15 mV and eight pulses gave no hit.
     - high
     - The clamp's gate is referred to a replica of V(in) through a reference of the clamp's
       L at the clamp's VDS, less an n VT ln(k) drop, so its resting leak is 0.8 to 2 uA at
       the locked and crossed corners. About 10 pF of NMOS gate under the clamp's MIM holds
       the gate while ``in`` falls, since the clamp now rests nearer its threshold. The core
       is redrawn with it.
     - ``input_clamp`` at the locked corners; ``pulse_hits_hot``, ``peak_hot`` and
       ``input_clamp_hot`` (signoff/hot.toml) at ff 1.08 V, ff 1.32 V and fs 1.08 V, all 70 C;
       ``make crossed``.
   * - The jitter bench integrated noise at ``vt`` alone, while the comparator sees ``vt``
       less ``vth``, so the figure read 2.7 % low. The model's noise figure had the same fault.
     - medium
     - The jitter bench, the datasheet curves and the model's conveyor bench integrate
       ``v(vt, vth)``, the last with the DAC at code 5 beside the conveyor.
     - ``jitter`` at every corner (561.5 uV and 33.7 ps at tt against 546.7 uV and 32.8 ps
       before); ``model_scan``.
   * - The input impedance dipped to about 2 Ohm near 1 MHz at ff_cold, of unknown cause.
     - medium
     - Not a mode. Current into ``in`` moves ``out`` by kilo-ohms, and ``out`` reaches back to
       ``in`` by two paths of opposite sign: through M1 itself, which raises the impedance near
       the servo's crossover, and through the load's gate-drain capacitance onto the filtered
       pb1 line, which moves IB2 and so V(in) by -0.3 V per V of pb1. Near 1 MHz the second
       cancels the first. The servo's margin is 74 degrees or more with each SiPM load, and a
       1 uA step into ``in`` settles on ``vfb`` with no second turning point. The datasheet
       says so. No change was made, because the dip only lowers the impedance.
     - ``stability_servo`` (worst of no SiPM, 35 pF and 320 pF); ``make zin_paths`` and
       ``make servo_kick`` (doc/records).

   * - The eleven-channel stability deck reached its operating point only through ngspice's
       transient fallback at the slow corners, took the largest share of CI's time, and did not
       finish in 30 minutes at ff, 1.32 V, 0 C with wcs passives.
     - medium
     - The regulation loop and servo (``stability``) and the discriminator's clamp over codes 3
       to 9 (``stability_disc``) each solve one channel at a time, one load or code per
       operating point, with one probe excited per AC run and tester pins of their own.
     - ``stability_rcg``, ``stability_servo`` and ``stability_disc`` at every locked corner, and
       both decks in ``make crossed``. ``make test`` fails if a stability log holds
       "Transient op", and ``.ci/run`` prints the CI time.

Review of the every-die repairs
-------------------------------

A fourth review read the input clamp's network, the busy-gated hysteresis, the split stability
decks and their benches, and ran single benches at single corners. Two pulses at codes 1 to 4
gave two hits at the four locked and ten crossed corners, so the release at low codes holds.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Once the hold-off ends only the rest hysteresis is left (0.8 to 2.5 mV over the corners,
       1.03 mV at tt), under two sigmas of the comparator-input noise (0.56 to 0.60 mV rms).
       The discriminator alone, ``vt`` falling at 10 mV/us through the code-5 level with
       0.64 mV rms of seeded noise at tt, fired twice.
     - medium
     - Not built yet. The rest hysteresis is to be held near three sigmas of the noise with a
       current that tracks the pair's gm, while the release margin at code 2 stays positive
       at every locked and crossed corner.
     - ``rest-hysteresis-noise`` in signoff/pending, until a seeded-noise slow-crossing row
       comes with the fix.
   * - Records and documents described an earlier state than the one built: the crossed-corner
       record held three of the benches it named, the datasheet gave a mismatch result that
       the hot-corner configuration no longer showed, and CI took 2430 s.
     - medium
     - ``make crossed`` was run to its end and every record that a document cites was rerun
       except ``make large_pulses``, whose 511 keV transient had not finished in this round,
       and the README, the datasheet and this table were corrected from those runs. The
       benches keep their fine steps only where the channel moves, a search step ends at its
       hit, and ``make test`` runs the three configurations at once.
     - doc/records/crossed.txt with a line for every bench it names; the CI run time printed
       by ``.ci/run``.

Faults found while building the large-SiPM setting
--------------------------------------------------

The large bit doubles the regulator's current and gm2 for the 320 pF array. These cases came up
on the schematic and the drawn core while the setting was built, and doc/failures.rst gives
their figures.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The second IB2, switched at its gate, moved about 0.9 pC on the filtered pb1 line at each
       change of setting, and ``out`` and the servo took more than 30 us to settle.
     - high
     - The second IB2 stays on pb1 and is switched at its drain, and a capacitor from the
       buffered bit puts back the charge that the switched drain moves.
     - ``setting_settle`` and ``setting_quiet`` at every locked corner, and the
       ``setting_change`` bench in ``make crossed``.
   * - The switched devices loaded g1 and ``in`` in the default setting: the default loop's
       crossover fell from 230 to 191 MHz and the 35 pF jitter rose by 8 %.
     - medium
     - The second M2 is switched at its source, so that it is cut off when off, and C12 went
       from a 22 to an 18 um square.
     - ``jitter``, ``stability_rcg`` and every other row of the default setting, unchanged.
   * - The model scan's pulse test started the discriminator from an operating point at the
       one-shot's unstable balance, and on the redrawn core the first step of the pulse fired it
       2 mV under the pulse's top, so the test found no quiet threshold.
     - medium
     - The test fires the one-shot once on purpose, 180 ns before the pulse.
     - ``scan_agreement`` and ``model_peak`` at every locked corner.
   * - On the redrawn core the operating point held the one-shot's width timer at its
       unstable balance in the default pulse train at tt, and the first noise step fired it:
       9 hits from 8 pulses. At ss_cold the scan deck's first injections came before the
       channel had settled from power-up, and it counted 7 of 8 at code 5.
     - high
     - The benches that count hits from an operating point start the one-shot armed, as after
       power-up, and the scan deck starts its scan at 14.5 us instead of 8.5 us.
     - ``pulse_hits``, ``two_pulse_code2``, ``two_pulse_code3``, ``setting_quiet`` and
       ``function_corners`` at every locked corner.
   * - With the large setting's rows and the second M2 and IB2 drawn (395 extracted
       transistors against 298), the clean-clone CI run took 1980 s against the 30-minute aim.
     - medium
     - Not mended. The jitter bench's step and the offset search's last bracket were widened.
       Fewer, wider fingers in M2 and its twin cut the transistor count to 343 but moved V(in)
       against the input clamp's replica, and were not kept.
     - ``ci-time`` in signoff/pending; the CI run time printed by ``.ci/run``.

Start-up conditions
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Start-up rows named no supply ramp. A 100 ns ramp, a late iref or a supply dropout
       fired ``hit`` while the channel settled.
     - low
     - The datasheet names the 10 us ramp and says to discard hits until settled.
     - Operating conditions.
