Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic at tt unless
a note says otherwise.

Servo held ``out`` 50 mV low
   The trim device needed 40 to 60 uA to make up the difference between the input sink and the
   pb1 load, but the servo OTA could pull ``vfb`` no lower than its tail node, about 0.55 V. We
   moved the main load to 110 uA, widened the trim device, and made the OTA pair narrow and long
   (W = 1 um, L = 4 um) so the tail sits lower and ``vfb`` swings down to about 0.5 V.

1 p.e. at ``vt`` was only 28 mV
   With 20 uA in the TIA diode and k = 0.15 the 13 uA signal current split badly between the
   conveyor output resistance and the diode's 1/gm, and the step was 28 mV on an 80 mV baseline.
   The ratio of step to baseline is the ratio of signal current to diode current, so we halved
   the diode current to 10 uA and used wide units (W = 4 um) for more gm, raising the step to
   about 42 mV on a 53 mV baseline.

Jitter of 55 to 70 ps at tt
   An early bench with unfiltered bias lines gave 70 ps. The bias diodes' noise reached the input
   sink and the load through their gates, so every line is RC-filtered in the bias block. With
   filtered lines the TIA's own output noise (R_T and the mirror output at about 30 nV per root Hz
   over a 120 MHz pole) was the largest part left, at 55 ps. We raised k to 0.5 and cut R_T to two
   units at the same baseline, and put a 54 fF cap_cmim on ``vt``. The ``jitter`` bench then gave
   36 ps.

Input impedance of 44 Ohm at 10 MHz
   Halving the TIA diode current raised the conveyor's load at 10 MHz, and with C12 of 2 pF the
   regulator gave a loop gain of only about 11 there. The pole of the regulator (Ro2 C12) sat
   near 10 MHz. We cut C12 to 0.73 pF (about 1 pF with Cgs1 and Cgd2) and moved IB2, the load and
   the trim device to L = 1 um for more Ro2. The ``zin`` bench gave 25 Ohm at tt and 37 Ohm at
   ss_hot, and the worst phase margin of the three loads stayed at 65 degrees.

Phase margin read as 440 degrees
   The first stability deck took the continuous phase, which had wrapped once for the 320 pF
   load. The margin is now read from the wrapped phase at the last unity crossing, in
   scripts/loopgain.py.

Mirror densities did not carry over
   An NMOS with L = 1 um carries about 16 % more per um of width on 5 um fingers than on 2 um
   fingers, and a single TIA sink at a 0.7 V drain carried 10 % more than its reference. The DAC
   replica could not copy either. Receivers of nb1 and nb2 now use 2 um fingers like the bias
   reference, and the TIA sink and the DAC replica sink are five-deep stacks that ignore their
   drain voltage.

pb3 settled in 12 us
   The DAC's 2.4 pF of gates loaded the pb3 filter. Its resistor is a third as long as the other
   lines', and the line settles in 4 us.

Discriminator: inverter after the idle clamp
   The inverter's threshold follows vdd while the clamp level follows an NMOS VGS, so the idle
   margin ran from 0.1 V at ff_cold (25 uA through the inverter) to 0.45 V at ss_cold (code 9
   missed). A current-source-loaded NMOS detector replaced it, with 0.16 to 0.20 V of margin at
   every corner.

Discriminator: input pair too large
   An 8 um2 pair (about 50 fF) slowed ``vt`` through R_T until code 9 no longer crossed. The pair
   is now 3 um2 with a short channel, and its load mirror 6 um2, which keeps the offset sigma near
   3 mV (0.06 p.e.) in a 30-seed scratch run.

Discriminator: kick on ``vth``
   The pair lifted ``vth`` by about 3 mV at the crossing, which ate the overdrive of the higher
   codes. A 1 pF cap_cmim on ``vth`` inside the block cuts it under 0.5 mV.

Discriminator: latch stuck at ss_cold
   The first one-shot used an SR latch, and at ss_cold the operating point landed on its
   metastable point with both outputs near 0.53 V, so ``hit`` never rose in the search benches.
   The one-shot is now latch-free, and its only memory is the timing capacitor, with weak keepers
   so both edges of ``hit`` snap.

Test charge twice the planned level
   The ``injcal`` bench found the 1 p.e.-equivalent ``tp`` level at 49.2 mV, not 25 mV. The 1 p.e.
   peak at ``vt`` holds much of the 13.9 ns tail, while the injection is one fast edge. The scan
   deck first ran at 25 mV and saw about 0.49 p.e., right at the code-5 threshold. It now uses
   the calibrated level.

Scan deck stuck at its operating point at ff_cold
   With the co-simulated logic and its bridges in the deck, the operating point at ff_cold fell
   back to a transient one on every analog-digital pass (31 times) and the run stopped. The same
   deck with the code bits from plain sources converged at code 5, and the jitter deck failed in
   the same way at code 0, where ``vt`` sits on the comparator's trip point. Taking unknown
   bridge levels as the reset code did not help. The scan deck now starts from the unpowered
   channel (``uic``) and waits 8 us for the bias before test mode, which the start-up bench
   covers (6.1 us at ss_cold).

Input driven below vss by a 511 keV pulse
   In the recorded ``make large_pulses`` run at tt, a LYSO-like pulse (4000 p.e., 40 ns decay,
   drawn from the cathode as a current) took ``in`` to -916 mV, well below the -0.3 V allowed.
   M1 cannot carry the 20 mA peak and nothing else held ``in``. The core now has an input clamp,
   an NMOS from vdd to ``in`` whose gate sits one short-channel VGS above vss, so it is off at
   rest and feeds the array current once ``in`` falls towards vss. At W = 200 um the
   ``input_clamp`` bench gave -272 mV at ss_hot, too close to the limit, so it is 320 um wide.
   The bench pad now also carries the kit's 2 kV ESD diodes.

Operating point lost at ff_cold after the clamp went in
   With the clamp at 64 fingers, and again after M2 was doubled, the operating point at ff_cold
   failed in gmin and source stepping and fell back to a transient one, which also failed, with
   every node NaN. Removing the MOS capacitor on the clamp gate, or adding a leak on that node,
   restored it. The capacitor is now a cap_cmim, and every bench runs with rshunt = 1e12, a
   1 TOhm leak from each node, which left the tt figures of zin, jitter and power unchanged to
   four digits.

Input impedance 30 mV under the slow corners' supply
   IB2 had 0.208 V across it against 0.209 V of saturation voltage at ss_cold with vdd at
   1.05 V, and zin rose to 40.9 Ohm (40.4 at ss_hot). Doubling M2 twice (to 240 um) lowered
   V(in) by about 40 mV and raised gm2. zin at 1.05 V is now 24.4 Ohm at ss_cold and 32.7 Ohm
   at ss_hot (schematic), and 31.7 Ohm at ss_hot with the nominal 1.08 V.

Jitter with the 320 pF SiPM
   The stretch row read 325 ps at tt before this change. With the large array the regulator's
   series noise, turned into current by the array capacitance, dominates. In an analysis copy of
   the 320 pF jitter deck where IB2 was replaced by a noiseless source of its own current, the
   noise at ``vt`` fell from 1389 to 939 uV and the jitter from 253 to 165 ps, while a
   noiseless input sink or load changed little. The regulator's input-referred noise is the
   IB2 noise current over gm2 plus M2's own, so M2 was doubled to 240 um (gm2 3.7 mS) and IB2
   moved to L = 2 um at the same current, which lowers its gm. The row read 200 ps at tt on the
   schematic at unchanged power (0.506 mW) and 205.7 ps on the extracted core in CI, still
   missed. A further halving at the same power needs IB2's noise current cut, which the
   headroom of IB2 at 1.08 V (about 0.2 V across it at ss_cold) leaves little room for, so the
   large-SiPM setting below spends power on it.

   Noise ranking. A copy of the 320 pF jitter deck at tt (schematic core) with a noise summary
   point gave each device's share of the noise at the comparator input, ``vt`` less ``vth``,
   1178 uV in all. The device totals that ngspice prints for the PSP devices are wrong, so each
   share is the sum of that device's listed generators in quadrature:

   =============================  ======  =====
   device                         uV rms  share
   =============================  ======  =====
   M2                             781     44 %
   IB2                            601     26 %
   SiPM quench resistors          480     17 %
   pb1 line capacitor (bias)      311     7 %
   load                           149     1.6 %
   R_T (two units)                187     2.6 %
   M1                             125     1.1 %
   TIA output mirror (five)       241     4.2 %
   =============================  ======  =====

   M2's share is its channel noise (654 uV) and its induced gate noise (417 uV). The pb1 line
   capacitor is a 10 um long PMOS whose channel resistance is noisy at high frequency, and IB2
   turns its noise into current. With the large setting on, the same ranking gave 1059 uV:
   the quench resistors 536 uV (26 %), M2 489 and its twin 448 (39 % together), IB2 375 and
   its twin 360 (24 %). On the extracted core the row reads 130.3 ps at tt in the large
   setting and at most 161.9 ps over the locked corners (CI run of d0b06a4). The drawn core's
   wiring took more of the slew here than on the schematic (114.5 ps at tt), mostly through
   170 fF on g1 against 91 fF before.

Large setting: gm2 doubled with C12 as it was
   Doubling IB2 and M2 by scaling them in an analysis copy gave 138 ps at tt with C12 doubled
   too and 117 ps with C12 as it was, where the regulation loop without a SiPM kept 54 degrees.
   C12 was left alone in the large setting.

Large setting: second M2 switched at its drain
   With the second M2 switched off at its drain, its source stayed on vss and its gate on in,
   so in the default setting it loaded in with its channel, and the 35 pF jitter rose from 29.5
   to 31.2 ps and the regulation loop's margin fell to 55.7 degrees. Switched at its source
   instead, the source floats up and the device is cut off.

Large setting: the default loop slowed by the switched devices
   The second IB2's and M2's drains and the switch add about 0.2 pF to g1, and the default
   loop's crossover without a SiPM fell from 230 to 191 MHz, the 35 pF jitter rising to 31.9 ps.
   C12 went from a 22 to an 18 um square, which gives 222 MHz, 57.3 degrees and 29.6 ps.

Large setting: the second IB2 switched at its gate
   The first version switched the second IB2 by its gate, pulled to vdd when off and passed to
   pb1 when on. At each change its 2 pF of gate moved about 0.9 pC on the filtered pb1 line
   (1 MOhm), pb1 jumped by a quarter of a volt, and ``out`` and the servo needed more than 30
   us to settle at tt. Switching it at its source instead left the gate on pb1, but the source
   step moved charge through Cgs, and the channel settled in 5 to 12 us over the locked
   corners. Switched at its drain, the device only leaves triode when the switch closes and
   moves about 0.15 pC (35 mV on pb1, 18 us to settle at tt). A 10 um square capacitor from
   the buffered bit to pb1 puts back about as much charge, and the channel settles within
   0.8 us of a change at the four locked corners (setting_change bench, schematic). The drain
   switch drops 25 to 60 mV, and the 320 pF jitter at ss_cold and ss_hot was the same as with
   the source switch (108.8 and 154.1 ps against 108.7 and 154.8 ps, schematic).

Kick record timed from inside the kick
   The first version of the ringing script took the level just before its start time as the
   baseline, and that start time fell 100 ps into the kick's own edge. The first turning point
   then read -7.8 mV instead of the -111 mV dip. The start is now the beginning of the edge.

Discriminator: low-pass in the idle clamp's feedback
   A 400 kOhm rhigh and 0.25 pF into the follower's gate gave the clamp loop 73 to 115 degrees
   of margin, but with its gate held the follower kept sourcing current as ``vt`` approached
   ``vth``, so the comparator fired early and a 1 p.e. pulse fired up to code 14. A Miller
   capacitor from ``first`` to ``second``, a series RC at ``second`` and a halved gain stage
   each cost 3 to 6 ns of delay and dropped the highest firing code to 8. About 60 fF from
   ``second`` to vss was kept. It gives 52 degrees at tt on the schematic core for 1.6 ns more
   delay at small overdrive, and a larger capacitor lowered the margin again (48 degrees at
   ff_cold).

Discriminator: latch on the dead timer
   The first hold on the dead timer was a stack gated by ``trip`` and ``ready_b``. It formed a
   latch on ``dead``, and ``disc_block`` stopped with "timestep too small" in the slow ramp at
   sf, 1.08 V, 70 C, and in the hold-off search at ff, 1.32 V, 70 C with the stack's order
   swapped. One weak NMOS gated by ``trip`` alone now keeps ``dead`` low while ``trip`` stays
   high. Without any hold, leakage lifted ``dead`` by 0.3 V in 30 us at sf, 1.08 V, 70 C.

Discriminator: hysteresis widened by the Schmitt trigger
   With the hysteresis switch on the regenerated signal, the falling edge waits for the
   Schmitt trigger's lower threshold, and hysteresis rose to 9.3 mV at ss_hot, near 0.2 p.e.
   The hysteresis source went from 0.6 um to 0.55 um, which gives 6.4 to 8.7 mV at the locked
   corners.

Discriminator loop opened inside ``frontend``
   Opening the clamp loop by giving ``frontend`` the open discriminator made every channel
   bench lose its discriminator ("unknown subckt"), because sign-off brings in a deck's cells by
   their listed names. ``frontend`` is unchanged, and ``frontend_open`` brings the clamp break
   out for the stability bench alone.

Discriminator: dead after one hit at low codes
   At sf, 1.08 V, 70 C two 1 p.e. pulses 1 us apart gave one hit at code 3 and none at code 2,
   with ``trip`` held high and ``vt`` back at rest (``two_pulse`` on the extracted core). The
   hysteresis current flowed for as long as ``trip`` was high, so the release level lay the
   whole hysteresis under ``vth``, 13.1 mV there on ``disc_block`` against a DAC step of 3.4 to
   4.2 mV. A resting ``vt`` at code 3 or below sat inside that band, ``trip`` never fell, and the
   dead timer, which runs only while ``trip`` is low, never rearmed. The hysteresis is nearly
   twice the tt figure there because the pair's ``vt`` side has only 70 to 80 mV across it at
   sf, 70 C and its gm is about half. The current now flows only while ``trip`` is high and the
   one-shot is armed or firing (``ready`` or ``hit``). Once ``hit`` falls the release level is
   back within 0.6 to 2.6 mV of the trip point, and codes 2 and 3 fire twice at the locked and
   hot corners.

Discriminator: a small hysteresis at rest ate the release margin
   A second source of about 0.3 uA (W = 0.15 um, L of 1, 2 and 5 um), switched by ``trip``
   alone, kept some hysteresis after ``hit``. It gave 2.7 to 5.1 mV at sf, 1.08 V, 70 C on
   ``disc_block``, and left 1.2 mV between the resting ``vt`` and the release level at code 2
   at ff, 1.32 V, 70 C, where the idle clamp already trips the comparator 2 mV early. Without
   it the clamp and the Schmitt trigger leave 0.6 to 2.6 mV, and the slow crossing and the
   held level of ``disc_hot`` still fire once, so the second source was dropped.

Discriminator: transient stalled at the hysteresis switches
   With the switches in series (``trip_b`` with ``late``, and then with ``ready_b`` beside
   ``late``) a node floated between them, and the two-pulse bench stopped with "timestep too
   small" at tt and ff_cold. The source's drain also swung by 0.9 V at every edge and kicked
   pb4. A gate now drives one switch, and the current is steered to vss when it is off. The
   bench still stopped at ss_hot, and in one run of seven with the old discriminator, which the
   step control of the Benches list below mends.

Layout: devices stacked at the origin
   Every device first came out on top of the others, because the kit's draw procedures paint at
   the origin of the edit cell whatever the box says. Each device is now drawn in a cell of its
   own, placed by its origin, and the top cell is flattened at the end.

Layout: a procedure that hid a Magic command
   A procedure of the script named ``port`` hid Magic's own ``port`` command, so ``port make`` failed.
   It is called ``pin``. An early ``save`` also wrote a .mag into the project root; the script
   now writes only the GDS, under build/.

Layout: EXTBlock over the wrong shapes
   The first EXTBlock script found 4, then 8, rppd bodies instead of 2, because Magic writes the
   body on PolyRes and the heads as separate poly pieces. It now takes the union of the marker
   and the poly touching it, with one box per resistor 0.18 um beyond it.

Layout: via enclosure, metal area and the MIM row
   0.2 um metal on 0.2 um vias gave about 600 enclosure errors, lone 0.3 um via pads broke the
   minimum metal area, and TopMetal1 straps under the capacitor row broke the MIM spacing
   rules. Vias now sit on 0.4 um pads, each top plate leaves on its own TopMetal1 strap to a via
   1.3 um below the row, and the plates are joined on Metal5.

Layout: guard rings reached only through the substrate
   After the input clamp made the NMOS row 10 um taller, the Metal1 strips joining the stack
   rings to the conveyor rings and to R_T still sat at the old height and missed them, and LVS
   reported nets that reached the rest of their net only through the substrate. The strips now
   run at the row centre, and a Metal1 bar joins both R_T rings.

Offset sample stuck on the one-shot's unstable balance
   In one of the 30 mismatch samples the operating point put the one-shot's width node at
   0.63 V and ``early`` at 0.43 V, the unstable balance of the width loop, and ``hit`` rose 6 ns
   into every step, so the charge search found no quiet start. A nodeset on those two nodes did
   not move the solution. The search now fires the avalanche at 150 ns and looks for ``hit`` only
   from 100 ns, by which time such a start-up firing is over and the one-shot has rearmed.

Stability deck on ngspice's transient fallback
   With the discriminator's clamp opened in seven more channels, the stability deck's operating
   point failed in gmin and source stepping at every corner, and the transient fallback took
   about 10 CPU-minutes a corner. A gmin of 1e-11 brought tt and ff_cold back to a direct
   solution, but ss_cold and ss_hot still fell back, taking 1,254 s at ss_cold in the
   clean-clone CI run. On that deck we also tried the operating point alone with
   gminsteps=100, with srcsteps=100, and with both and itl1=500, and each still fell back.

   Splitting the discriminator channels into a deck of their own was not enough. That deck,
   with the closed channel it needs so that sign-off finds the disc cell, fell back at ss_hot,
   and the conveyor deck's four channels fell back at fs, 1.08 V, 70 C. The trouble is the
   number of channels in one circuit, not any one of them. At ss_hot each discriminator
   channel converged beside the closed channel in 5 to 6 s, and the seven open channels alone
   in 25 s, but the seven with the closed one fell back after 124 s of stepping. At fs, 1.08 V,
   70 C each conveyor channel converged in 5 s and two in 10 s, while three took 46 s or fell
   back. Nodesets on each one-shot's logic nodes at their idle levels did not help.

   Each deck now solves one case at a time. The stability deck holds one channel and steps its
   SiPM load (none, 35 pF, 320 pF) by alterparam and reset, and the stability_disc deck steps
   the code of one open channel from 3 to 9 beside the closed one. Each case gets an operating
   point of its own, and both decks converge directly at the four locked and the nine crossed
   corners. At tt the stability deck takes 28 CPU-s and stability_disc 45, against 190 for the
   eleven-channel deck, and the two took 861 CPU-s together over all thirteen corners.

Stability deck: channels coupled through shared tester pins
   The eleven-channel deck excited every probe in the same AC run, and its channels shared the
   tp level (50 Ohm) and the inject line (100 Ohm). Each loop then read some of the others'
   injection. At tt the clamp loop at code 6 read 66.3 degrees with all seven clamp probes
   excited, and 56.3 with its own probe alone in the same circuit. The clamp margins over codes
   3 to 9 read 54.4 to 66.3 degrees where they are 56.3 to 58.0, and the regulation loop
   without a SiPM read 58.96 where it is 59.22. With four conveyor channels on shared pins the
   all-probe run still differed from one probe at a time by 0.2 degrees, and with pins of
   their own the two agreed to the printed digit. Each AC run now excites one probe, and every
   channel has pins of its own.

CI over 30 minutes
   The clean-clone CI run took 2404 s on 8 cores, and 3756 s on a busy machine. The channel's
   runs took about 20,000 CPU-s, most of it in the offset row's 30 charge searches (7,400), the
   channel scan (4,400), the stability deck (2,600, of which 1,254 s at ss_cold on the
   transient fallback) and the model scan (2,000). Each search step ran 210 ns at 0.1 ns steps,
   most of it waiting for the one-shot to settle, and the charge search halved a bracket of 0
   to 1.6 p.e. The scan ran 39 us at 0.5 ns steps, and its analog clock cut the step at each of
   four breakpoints a period although no analog node sees the clock.

   We cut the time without changing a row, a sample or a resolution:

   * Each search transient lets its step grow to a fiftieth of the run until 5 ns before the
     pulse and keeps its own step (0.1 ns, or 0.05 ns for the model's peaks and the
     discriminator's pulse test) from there to the end. A charge step holds about 780 points in
     place of 2,170.
   * The charge search starts from the 0.2 p.e. bracket that holds the code's level (0.5 p.e.
     at code 5) and moves it by its own width until it brackets. Each such bracket is one that
     halving from 0 to 1.6 p.e. passes through, so the answer lies on the same grid, in 7 steps
     in place of 9. The code searches start from codes 8 and 12, in 4 steps in place of 6 or 7.
   * The scan deck's clock is a gate that feeds itself back, and the step may grow between
     injections while it stays at 500 ps from the rise of inject to 200 ns after its fall.
   * The stability decks solve one channel at a time (above).

   At tt on the extracted core a charge search took 64 CPU-s in place of 193, the code search
   56 in place of 138, the model scan 181 in place of 418 and the channel scan 338 in place of
   1,112 (312 in place of 1,001 at ss_cold). The code, the scan's decisions and the model's
   code error are unchanged, and the model's peak error moved from 1.12 to 1.22 %. Of three
   mismatch samples of the offset row, two gave the same threshold and one moved by one grid
   step (0.5719 to 0.5656 p.e.). That sample's 50 % point lies within the simulator's own
   scatter, since its step at 0.5688 p.e. stays quiet with a 0.05 ns step and fires with
   0.02 ns.

   The pulse train is unchanged. Of its 35,081 solver points at tt, 17,546 fall in the 2 us
   quiet window and 15,085 in the eight pulse windows, about 4.4 for each 0.5 ns noise sample,
   because each new sample is a breakpoint after which ngspice cuts the step to a tenth. Only
   7 % fall between the windows, where a longer step could save time.

CI over 30 minutes, again
   With the hot-corner configuration grown to the pulse train, the peak, the input clamp and 60
   mismatch samples of the two-pulse bench, the clean-clone CI run took 2430 s, and 3130 s on
   a busy machine. The largest parts were the offset row's 30 charge searches (about 3,600
   CPU-s), the pulse trains of both configurations (3,500), the two-pulse bench (2,900), the
   channel scan (2,300), the model scan (1,300, and as much again in its planted fault), the
   jitter bench (1,000) and the DAC's 30 mismatch samples (800, and again in its fault). The
   peak, jitter and input clamp benches held a 10 to 50 ps step for 200 to 300 ns, most of it
   while the channel rested, and the scan deck held 500 ps for the whole of each 500 ns
   injection.

   We cut the CPU time without changing a row, a sample, a corner or a figure beyond the
   solver's scatter:

   * The peak, jitter, input clamp and DAC benches and the model's discriminator bench keep
     their fine step only from 5 ns before each pulse until the channel has settled. The peaks at the hot corners moved by 0.03 mV (35.495 to 35.462 mV at fs, 1.08 V,
     70 C), and every other figure of these benches is unchanged.
   * A search step ends at its hit, since the verdict is known then. A quiet step still runs
     its whole window, and each step's waveform is a prefix of the old one, so every verdict
     and threshold is unchanged.
   * The scan deck keeps 500 ps for 100 ns from the rise of inject and 80 ns from its fall.
     The scan's counts and decisions are unchanged (see the note on lost clock edges below).
   * The DAC's 64 operating points go straight to gmin stepping, since Newton from zero took
     the bias nodes to NaN at every code. A dc sweep over one code source took longer (12.4
     against 10.5 s), because Newton from the previous code failed at 50 of the 64 codes.
   * The model scan runs its block benches, its comparator benches and its transistor channel
     side by side, in 140 s at tt in place of 217.
   * The pulse train's noise steps are held 1 ns in place of 0.5 ns, with the source sized
     from the same .noise run, which takes 39 % off each train (286 against 467 CPU-s at tt).
     Hits and quiet hits are unchanged at tt, and the quiet window's noise reads 574 uV
     against the 561.5 uV of the .noise run (562 uV with 0.5 ns steps).
   * make test runs the three configurations at once, the hot-corner and core ones at a lower
     priority, so they take the cores that the channel's last runs and planted faults leave.

   On clean clones with 8 cores CI took 2061 s with the first four changes and the three
   configurations at once, 1847 s (13,880 CPU-s) with the model scan's chains side by side and
   the lower priority as well, and 1527 s (11,590 CPU-s) with the pulse train's 1 ns steps
   and the two-pulse bench back on its 5 ns limit (below).

Long steps between pulses
   With the step allowed to grow between the noise windows, the pulse train stopped at tt with
   "timestep too small" at 6.03 us, 30 ns after the fourth pulse, at a regenerative edge of the
   one-shot (the two-pulse bench's stall, under Benches below). With long steps in the 1 us
   between its pulses, the two-pulse bench passed at the four locked corners, the three hot
   ones and in 60 mismatch samples, but stalled the same way at ss, 1.08 V, 70 C with bcs
   passives, 69 ns after the second pulse (``make crossed``), where its 5 ns limit throughout
   gives two hits at both codes. Both benches keep the 5 ns limit between pulses.

Scan deck: logic clock edges lost on long steps
   Where one analog step of channel_scan spans a change of the co-simulated logic's outputs,
   d_cosim logs "XSPICE time is behind vtime" and the clock edges queued up to the end of
   that step are lost. Inject pulses came out 200 to 300 ns long in place of 300 ns and 0.9 to
   1.0 us apart, and after a 430 ns step at tt the first injection at code 10 never reached
   the channel while the logic counted eight. With the narrower step windows all 24 injections
   reach the channel at tt, and the counts, results and misses are unchanged at the four
   locked corners, while the end times of the codes moved by up to 0.48 us. No row checks
   that each injection arrives, so the item stays in signoff/pending. The fix is an analog
   time point at every change of the logic's outputs.

DAC bench stepped from code 53
   The transfer sweep sets the code sources' DC levels and left bits 4 and 5 at code 63's
   level, so the settling transient stepped from code 53 to 58, not from 5 to 10 (4.08 ns at
   mismatch sample 1). Both bits are cleared before the transient, which gives 3.55 ns at tt.

Code 2 under mismatch at sf, 1.08 V, 70 C
   A recorded run of 30 mismatch samples of the two-pulse bench at sf, 1.08 V, 70 C with both
   codes (signoff sim signoff/hot.toml two_pulse --corner sf_hot --samples 30 --at
   with_code2=1) gave two hits at code 3 in every sample, but at code 2 two samples rested
   tripped and gave none, two fired a third time as ``vt`` recovered from a pulse, and in one
   the transient stopped with "timestep too small" at 1.44 us. There
   the release level lies only 1.6 mV over the resting ``vt``, and the threshold spreads by
   about 3 mV rms between samples before trim. Not mended yet. The fix belongs with the rest
   hysteresis (signoff/pending), which sets the same release level, and a CI row for code 2
   under mismatch comes with it.

Highest firing code at the edge of its band
   ``function_tt`` was 9, the lower edge of 9 to 11. The code search on the extracted core gave
   9 with a DAC unit of 1.60 um, 10 with 1.52 and 1.45 um, and 11 with 1.38 um, so the unit is
   now 1.49 um, in the middle of the widths that give 10.

Servo railed at fast hot corners
   ``make crossed`` found the output-level servo with no loop gain at ff 1.08 V, ff 1.32 V and
   fs 1.08 V, all at 70 C. At ff, 1.08 V, 70 C the trim gate sits at 1.078 V and ``out`` at
   0.95 V. The input clamp's gate follows one short-channel VGS, but V(in) is lowest at fast
   hot corners after M2 was widened, so the clamp leaks up to 55 uA from vdd into ``in`` and
   the sink no longer needs the trim current. The 1 p.e. peak at ``vt`` falls to 15 to 18 mV at
   the two ff corners. We tried these clamp references and clamp widths on the schematic, with
   the leak at ff, 1.32 V, 70 C and the lowest ``in`` for a 511 keV pulse at ss_hot:

   * 4 um reference, 320 um clamp: 7.2 uA, -305 mV (misses -300 mV).
   * 10 um reference, 320 um clamp: 1.9 uA, -353 mV.
   * 10 um reference, 640 um clamp: -319 mV.
   * 1 um reference with a 4 um long feed: 11.4 uA, the gate only 19 mV above the 4 um case.
   * 4 um reference, 640 um clamp: 14.3 uA, -267 mV.

   The last set was drawn (DRC 0, LVS match, same outline) and run on the extracted core. The
   trim gate then sat at 0.71 V at ff, 1.08 V, 70 C, the servo's margin there was 85 degrees,
   the 1 p.e. peak read 35.5 and 38.0 mV at the two ff hot corners, ``in`` stayed above
   -273 mV at ss_hot, and the input impedance stayed within 34.2 Ohm at every corner run. But
   with any clamp wider than 320 um the stability deck's operating point fails gmin and source
   stepping and falls back to a transient operating point, which took 22 minutes at tt
   against 2.5, and at ff, 1.32 V, 70 C had not finished in 10 minutes.

   No width fixes a reference that sits on vss: the clamp's gate followed one VGS of a 1 um
   diode at 0.39 V, while its source sits on V(in), one VGS2 of M2, which is lowest at fast hot
   corners, and at 1.1 V of VDS a 0.13 um device also loses about 29 mV more threshold to DIBL
   than at 0.39 V (10 nA/um, ff, 70 C; 20 mV at L = 0.3 um, tt). The clamp's gate is now
   referred to V(in) itself: a diode-connected replica finger of M2 at M2's density, a reference of the
   clamp's L = 0.3 um with its drain on vdd like the clamp's and its source on the replica, held
   at the feed current by a loop through the replica's mirror, and under it a drop of
   n VT ln(k) from a 1 um follower and a 240 um diode on a shared source. At rest the clamp then
   sits at a fixed fraction of the reference's density at every corner. The clamp is 560 um
   wide with a 36 um cap_cmim on its gate. On the extracted core the resting leak is 0.77 to
   1.95 uA at the four locked and nine crossed corners (1.70 uA at ff, 1.08 V, 70 C), ``in``
   falls to -252 mV at ss_hot in a 511 keV pulse, the input impedance is at most 33.3 Ohm
   (34.2 Ohm at 1.05 V), eight 1 p.e. pulses give eight hits at ff_hot_low, ff_hot and
   fs_hot_low, and the 1 p.e. peak reads 35.6, 38.2 and 35.5 mV there (rows in
   signoff/hot.toml). A copy of the stability deck with the four regulation and servo channels
   reaches its operating point without the transient fallback at tt, ss_cold, ss_hot and
   ff_cold, with at least 53.9 degrees on the regulation loop and 74.5 on the servo, and at
   the three fast hot corners above the servo has 81 to 87 degrees. The notes below give the
   steps on the way.

Input clamp: a fixed drop under the reference
   The first version of the replica-referred clamp took its drop as 0.2 V across a 64 kOhm
   rppd string carrying the 3.1 uA feed (640 um clamp, 5 um reference). On the schematic the
   resting leak ran from 0.55 uA at ss, 1.32 V, 0 C to 7.2 uA at ff, 1.08 V, 70 C. A fixed drop
   divides the reference's density by exp(drop / n VT), which is nearly four times less at 70 C
   than at 0 C, and the wcs and bcs resistors moved the drop from 0.177 to 0.229 V. The drop is
   now the difference of two gate-source voltages at a density ratio, which grows with
   temperature as n VT does; the leak then spread only 2.2 times over the thirteen corners.
   The follower has to run at a higher density than the reference for that: a 5 um follower
   finger beside the reference's own gave 5.5 to 8.7 uA with a 300 um diode, and the 1 um
   follower with a 20 um reference and a 200 um diode gave 0.73 to 1.82 uA (480 um clamp).

Input clamp: gate pulled down by its own capacitance
   A clamp at L = 0.3 um has several times the gate area of the old one at 0.13 um, and while
   ``in`` falls its gate-source capacitance pulls ``clamp_gate`` down with it. With a 640 um
   clamp and the old 0.6 pF (20 um cap_cmim) on the gate, ``clamp_gate`` fell 0.18 V and ``in``
   reached -271 mV at ss_hot on the schematic. The capacitor mattered more than the width: a
   36 um cap_cmim (about 2 pF) with a 480 um clamp gave -222 mV, an 800 um clamp with the
   0.6 pF -251 mV. With the reference at the low density that a 1 uA leak needs, a
   480 um clamp gave -260 mV, so it is 560 um, with the diode widened to 240 um to keep the
   leak: -250 mV on the schematic and -252 mV on the extracted core.

Input clamp: the reference loop's poles
   The reference, the replica and the replica's mirror form a loop that holds ``clamp_ref``.
   Without a capacitor of its own a 100 nA step into ``clamp_ref`` overshot by 6 %, and 100 fF
   more on ``rep``, a load that the wiring could add, raised that to 40 %: the two nodes' poles
   sat close together. A 4 um by 4 um PMOS capacitor to vdd on ``clamp_ref`` makes that node
   the dominant pole: the step settles without overshoot at tt,
   ss_cold, ff_cold and ff, 1.32 V, 70 C, also with 30 fF added on ``rep``.

Input clamp at fast hot crossed corners
   The replica-referred gate sits a fixed density under the reference, so the clamp turns on a
   fixed step under V(in), and V(in) is lowest at fast hot corners. There a 511 keV pulse took
   ``in`` below -300 mV on the extracted core: -327 mV at ff, 1.08 V, 70 C, -318 mV at
   ff, 1.32 V, 70 C and -312 mV at fs, 1.08 V, 70 C (``signoff sim corners/crossed.toml
   input_clamp``), against -252 mV at ss_hot, the worst of the four locked corners that the
   row covers. The old clamp held those corners near -220 mV on the schematic, but only by
   leaking 25 to 55 uA. ``clamp_gate`` fell 97 mV during the pulse at ff, 1.08 V, 70 C. On the
   schematic there a 48 um cap_cmim in place of the 36 um one gave -297 mV, an extra 200 um2
   PMOS capacitor to vdd -287 mV, and a 720 um clamp with a 310 um diode -310 mV.

   The area under the clamp's MIM held nothing, so the gate capacitance now sits there: eight
   NMOS units of 32 um by 4 um with their gates on ``clamp_gate`` and the rest on vss, joined
   by Metal1 to the input clamp's ring. An AC run of the units alone gave 8.3 pF at
   ff, 1.08 V, 70 C, where the gate rests just under the threshold, and 11 pF at ss_cold. At
   the same area, units of L = 1 and 2 um gave less there. On the schematic at
   ff, 1.08 V, 70 C the gate now falls 24 mV and ``in`` reaches -267 mV. 288 um2 more under C12
   gained only 3 mV and was left out. On the extracted core (``signoff sim
   corners/crossed.toml input_clamp`` at all thirteen corners) ``in`` falls to -268.1 mV at
   ff, 1.08 V, 70 C, -259.5 mV at ff, 1.32 V, 70 C and -254.2 mV at fs, 1.08 V, 70 C, and to
   -196.1 mV at ss_hot. The resting leak stays at 0.76 to 1.95 uA. signoff/hot.toml holds the
   three fast hot corners as the row input_clamp_hot. The outline did not change.

Input clamp: a follower on the gate
   Before the capacitance we tried a stiffer drive: an NMOS follower from vdd onto
   ``clamp_gate``, biased at 3.1 uA, with its gate lifted by a matched diode on the drop's
   output. On the schematic at ff, 1.08 V, 70 C the gate still fell 88 mV and ``in`` reached
   -287 mV with a 10 um follower (-291 mV with 4 um). In weak inversion the follower needs
   about 80 mV more gate voltage for each decade of current, so at 3.1 uA it cannot source the
   0.1 mA or so that the clamp's gate-source capacitance draws while ``in`` falls. Its drain
   on vdd also saw more DIBL than its diode, and the resting leak rose to 3.9 uA. It was
   dropped.

Input clamp: PMOS gate capacitor
   The first capacitor under the MIM was a PMOS with its gate on ``clamp_gate`` and the rest on
   vdd, 14 fingers of 30 um by 2 um, inverted at every corner (about 10 pF). It gave -268.1 mV
   at ff, 1.08 V, 70 C on the extracted core. But its gate tunnelling current, 0.2 uA at
   ff, 1.32 V, 70 C, joins the diode's feed and leaves the follower that much less of the
   shared sink, which raised the resting leak there from 1.81 to 2.15 uA on the schematic. A
   0.8 um follower brought it back to 1.78 uA. The NMOS units on vss give about as much at
   the fast hot corners, leak nothing that counts at 0.15 to 0.5 V, and keep the gate off vdd,
   so the follower is 1 um again.

Operating point NaN with a multi-finger gate capacitor
   With the gate capacitor as one device of many fingers (the PMOS above with ng = 14, and an
   NMOS with ng = 8), the eleven-channel stability deck at ss_cold, which reaches its operating
   point only through ngspice's transient fallback, ended with every node NaN and "timestep
   too small" on the schematic. A copy of the deck with only the four regulation and servo
   channels and a forced transient operating point failed the same way, while it finished in
   45 s with the old core. In that copy an 8 pF linear capacitor, one 256 um NMOS of a single
   finger, a 16 um2 NMOS and eight separate 32 um units all finished. The kit's model hands ng
   to PSP as its finger count. We did not find out why such a device with drain, source and
   bulk on one node fails, and it may also be what broke the operating point at ff_cold when
   the first clamp had a MOS capacitor on its gate. The schematic lists the eight units one by
   one, as the extraction does. On the extracted core the eleven-channel deck at ss_cold falls
   back and finishes as before, and the four regulation and servo channels alone converge
   directly.

Layout: shift bus across the out riser
   The first drawing of the clamp network ran ``shift`` on Metal4 along the NMOS row, across
   Cc's ``out`` riser, which came up on Metal4 from the trim device's x through what had been
   an empty stretch of the row, and LVS found ``shift`` joined to ``out``. The riser now comes
   up between the clamp network's two Metal5 risers, where the NMOS row has no Metal4, and the
   script stops with an error if the feeds leave that window.

Model: one TIA pole overstated the injected peak
   The first cut of the channel model gave the TIA the single pole of its -3 dB point (2.6 ns at
   tt). A 20 fC injection then peaked at 23.4 mV in the model against 16.6 mV on transistors,
   because the TIA has two complex poles (Q about 0.59) and a fast pulse sees the difference.
   With both poles the injected peak came within 3 % of the transistors.

Model: point fits of the conveyor missed the SiPM peak at ss_hot
   gm1 and A0 were read at 100 kHz and the input capacitance at 300 MHz. At ss_hot the model's
   1 p.e. peak was 5.4 % over the transistors' (model_peak_close missed). An AC run from the
   avalanche source to ``vt`` showed why: near 100 MHz the real part of the transistor
   conveyor's input admittance is about twice the point-fitted model's, so the model's input
   rang with the SiPM's capacitance. The model_scan bench now fits the input admittance, and the
   TIA's transimpedance with a right half plane zero, over 10 to 300 MHz, and the 1 p.e. peak
   came within 1.2 % at tt and ss_hot.

Model: linear TIA under the transistors' injected peak
   The transistor channel is superlinear at the 1 p.e. level. Its injected peak per mV of tp
   grows from 0.84 to 0.88 mV between 20 and 48 mV at tt, most likely because the mirror's gm
   rises with the pulse current (not checked on its own), while the model is linear. With the band fit above the model's injected peak is 7
   to 10 % under the transistors', so its scan reads about one code under the transistor
   threshold code (9 against 10 at tt). The scan agreement limit of 2 codes holds, so we left
   it. A TIA pole that follows the signal current, measured at two bias currents, would close
   the gap.

One-shot held at its unstable balance
   On the redrawn core the default pulse train at tt gave 9 hits. The operating point had put
   the one-shot's width node at 0.62 V and ``early`` at 0.44 V, the balance of the width
   timer's latch, and the first noise step at 0.9 us fired it with ``vt`` 19 mV under ``vth``.
   A top-level nodeset did not move the solution. The pulse train, two-pulse, large-pulse and
   setting-change benches now start their transient with ``.ic`` holding the width node at vdd,
   the armed state that the channel reaches after power-up, and the train gave 8 hits.

Model scan: the pulse test fired on its first step
   On the redrawn core the model scan's discriminator test fired 2 mV under the top of the
   model's pulse at tt, and with a flat input too, because the fixture's operating point held
   the one-shot at the same balance. The test now drives ``vt`` 20 mV over the threshold from
   21 to 40 ns, so the one-shot fires once and has rearmed long before the pulse at 200 ns.

Model scan: operating point at ss_cold
   The model scan's first operating point, taken at code 0, fell back to a transient one at
   ss_cold on the redrawn core and failed. At code 0 ``vth`` lies on the resting ``vt``, where
   the comparator sits at its balance. It is now taken at code 63 and converges directly.

Scan deck started before the channel settled
   The redrawn core settles about 3 us later after power-up at the slow corners (start-up
   11.8 us after the ramp at ss_cold, against 8.8 us). The scan deck raised test_en at 8.5 us,
   and at ss_cold its first two code-5 injections came while ``in`` and ``out`` were still
   rising, so one gave no hit and the deck counted 7 of 8. test_en now rises at 14.5 us.

CI over 30 minutes, a third time
   With the large setting's rows and the redrawn core (395 devices against 298) the CI test
   took 33.5 minutes on 8 cores. The jitter bench's step near the pulse went from 10 to 20 ps,
   which moved the tt jitter from 34.96 to 34.92 ps at half the time, and the offset search
   stops at a bracket of 0.025 p.e. instead of 0.00625 p.e., five runs a sample instead of
   seven, which adds 0.007 p.e. rms of rounding to a spread of about 0.08 p.e. The clean-clone
   run still took 1980 s (14,480 CPU-s). Sign-off extracts every finger as its own transistor,
   395 of them, and a copy of the jitter deck with the parallel fingers merged ran in 11.6 s
   against 46 s with the same figure. M2 and its twin drawn as 24 fingers of 10 um brought the
   count to 343, but V(in) fell 15 mV, because wider fingers carry the same current at a
   lower VGS, while the input clamp's replica is still one 5 um finger. That would raise the
   clamp's resting leak by about half, so the change was not kept. The CI time stays open.

Benches
-------

Each of these gave a wrong figure or none before it was mended.

* ngspice reads ``>`` in ``let x = a > b`` as output redirection; the benches use ``gt``.
* A current source with ``trrandom`` gave no output after ``stop``/``resume`` and twice the rms
  without it. The train bench uses voltage ``trrandom`` sources in series driving a
  1 uA/V transconductance into ``vt``.
* Vectors made with ``let`` after the first analysis vanish with the next plot, so counters are
  made before the first analysis.
* Without a shared start the threshold search fell back to a transient operating point for one
  code, with ``vt`` 0.2 mV off. The search settles the operating point once and reuses it as
  ``.nodeset`` in every step.
* After three analyses the current plot of ngspice is ``noise3``, not ``noise2``, so the model's
  conveyor bench reads the integrated noise from the current plot.
* The two-pulse bench stopped with "timestep too small" at a regenerative edge of the
  one-shot, reported at a bias filter resistor or the pad's ESD diode, in about one run in
  ten, on the old discriminator as well. A node tolerance of 10 uV, a current tolerance of
  100 pA or more iterations a step each cured some stalled runs and stalled others. With the
  truncation-error factor ``trtol`` at 1 (7 by default) all six stalled runs that we kept
  finished, for 8 % more time, so the two-pulse and release benches set it.
* A numpy float written into a plusarg reads as ``np.float64(...)``, which Icarus took as no
  number, and the model's pulse came out NaN. model_scan.py writes plain floats.
* After its steps grew between injections, the scan deck read the end of code 10 up to 0.7 us
  early, because one step spanned a readback bridge's 200 ps edge and the crossing was
  interpolated across it. Each readback is now sampled 1 us after its crossing, inside the
  next code's 2 us settling time.
* ngspice's ``resume`` after a finished transient starts the run again from zero, so the scan
  deck's step loop checks the time before each resume.
