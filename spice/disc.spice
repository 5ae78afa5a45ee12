.subckt disc_open vt vth hit vdd vss pb4 second clamp_gate

* INPUT PAIR
xtail tail pb4 vdd vdd sg13_lv_pmos w=15u l=1u ng=2                $ 30 uA at the pb4 density
xinput_vt mirror vt tail tail sg13_lv_pmos w=12u l=0.25u ng=2      $ 3 um2 for the offset budget, short for gm per fF on vt
xinput_vth first vth tail tail sg13_lv_pmos w=12u l=0.25u ng=2     $ matches xinput_vt
xmirror_diode mirror mirror vss vss sg13_lv_nmos w=4u l=1.5u ng=1  $ 15 uA at 3.75 uA/um, 6 um2 since the load mirror dominates the offset
xmirror_out first mirror vss vss sg13_lv_nmos w=4u l=1.5u ng=1     $ matches xmirror_diode

* THRESHOLD DECOUPLING
* The pair kicks vth through its gate capacitance, and vth comes from about 20 kOhm.
* Without this capacitor a 1 p.e. edge has lifted vth by about 3 mV when it crosses,
* which eats the overdrive of the higher codes. With it the lift stays under 0.5 mV.
xvth_cap vth vss cap_cmim w=26u l=26u                                $ about 1 pF

* GAIN STAGE
xgain second first vss vss sg13_lv_nmos w=4u l=1.5u ng=1            $ 15 uA, same L and density as the mirror
xgain_load second pb4 vdd vdd sg13_lv_pmos w=7.5u l=1u ng=2         $ 15 uA at the pb4 density

* IDLE CLAMP
* Below threshold a follower driven by second holds first about 25 mV under the gain
* stage trip point, and second about 0.18 V above the detector threshold, so a few mV
* of overdrive moves little charge. It turns itself off as second falls and leaves
* about 1 mV of early trip.
xclamp clamp_supply clamp_gate first vss sg13_lv_nmos w=1u l=0.5u ng=1  $ 5 uA at rest, small for little Miller load
xclamp_limit clamp_supply pb4 vdd vdd sg13_lv_pmos w=4u l=1u ng=1   $ caps the follower at 8 uA at high codes

* CLAMP LOOP COMPENSATION
* The clamp is a loop (first, gain stage, second, follower, first). The follower's gm on
* the capacitance of first gives it a second pole near 300 MHz, so capacitance at second
* pulls the crossover below that. The margin at tt rises from 23 to 55 degrees, for about
* 1.6 ns more delay at small overdrive.
xclamp_comp second vss cap_cmim w=6.4u l=6.4u                        $ about 60 fF

* HYSTERESIS
* Switched in with trip, so the pair snaps once the Schmitt trigger flips, but only while the
* one-shot is armed (ready) or firing (hit). Once hit falls the current stops and the release
* level returns to within 2.6 mV of the trip point, so a resting vt at code 2 lies below
* it and the dead timer, which runs only while trip is low, can rearm.
* The current is steered to vss rather than switched off, so the source's drain stays near
* 0.4 V and does not kick pb4 at every edge.
xhyst_source hyst_supply pb4 vdd vdd sg13_lv_pmos w=0.55u l=1u ng=1 $ 1.1 uA, 7 to 13 mV over the pair gm
xhyst_switch first hyst_gate hyst_supply vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ small, little charge into first at each edge
xhyst_dump vss hyst_gate_b hyst_supply vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ matches xhyst_switch

* HYSTERESIS GATE
* hyst_gate is low for trip and (hit or ready). A gate drives one switch, since two switches
* in series left a node floating between them.
xhyst_gate_trip_p hyst_gate trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1             $ twice the NMOS width, as in the trip inverter
xhyst_gate_hit_p hyst_gate hit hyst_pull_up vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ as xhyst_gate_trip_p
xhyst_gate_ready_p hyst_pull_up ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ as xhyst_gate_trip_p
xhyst_gate_trip_n hyst_gate trip hyst_pull_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, drives the switch and the inverter
xhyst_gate_hit_n hyst_pull_down hit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ as xhyst_gate_trip_n
xhyst_gate_ready_n hyst_pull_down ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ as xhyst_gate_trip_n
xhyst_inv_n hyst_gate_b hyst_gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ minimum, drives the dump gate alone
xhyst_inv_p hyst_gate_b hyst_gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          $ twice the NMOS width

* TRIP DETECTOR
* A current-source load makes the threshold one NMOS VGS, which tracks the idle level of
* second over process and supply where a CMOS inverter threshold would follow vdd.
xdetect detect second vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     $ trips near 0.65 V at tt
xdetect_load detect pb4 vdd vdd sg13_lv_pmos w=4u l=1u ng=1         $ 8 uA, sets the rise of detect

* SCHMITT TRIGGER
* On a slow crossing detect sits at mid-rail for tens of ns, where the fire switch and
* the dead-timer switch would both conduct and the one-shot would rearm. trip and trip_b
* are regenerated to full logic levels here, and every later stage takes them alone.
xschmitt_n1 schmitt_n detect vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xschmitt_n2 trip_b detect schmitt_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xschmitt_nf vdd trip_b schmitt_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ raises the rising threshold
xschmitt_p1 schmitt_p detect vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xschmitt_p2 trip_b detect schmitt_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xschmitt_pf vss trip_b schmitt_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ lowers the falling threshold
xtrip_inv_n trip trip_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrip_inv_p trip trip_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* WIDTH TIMER
xwidth_source width pb4 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1       $ 0.6 uA
xwidth_keep width early vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1      $ weak, snaps width up at the end of hit
xwidth_cap vdd width vdd vdd sg13_lv_pmos w=2u l=1u ng=1            $ about 30 ns of hit
xfire_trip width trip fire vss sg13_lv_nmos w=1u l=0.13u ng=1       $ empties the width cap in well under 1 ns
xfire_hold width early fire vss sg13_lv_nmos w=1u l=0.13u ng=1      $ finishes the discharge after a short trip
xfire_ready fire ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* DEAD TIMER
* The dead cap recharges only while hit and trip are both low, so a level that stays
* above threshold never fires twice. While trip stays high xdead_hold keeps dead low,
* since the off switch's leakage lifts it by 0.3 V in 30 us at sf, 70 C.
xdead_source dead_supply pb4 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1  $ 0.6 uA
xdead_switch dead trip dead_supply vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdead_keep dead ready_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1      $ weak, snaps dead up at the end of the dead time
xdead_cap vdd dead vdd vdd sg13_lv_pmos w=2u l=1u ng=1              $ about 25 ns after hit falls
xdead_clear dead early vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1      $ slow on purpose, ready falls after width is empty
xdead_hold dead trip vss vss sg13_lv_nmos w=0.15u l=2u ng=1          $ weak, an eighth of xdead_clear, so ready still falls after width is empty
xready_inv1_n ready_b dead vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xready_inv1_p ready_b dead vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xready_inv2_n ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xready_inv2_p ready ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT DRIVER
xearly_n early width vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ small, its input ramps slowly
xearly_p early width vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xlate_n late early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlate_p late early vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhit_n hit late vss vss sg13_lv_nmos w=1u l=0.13u ng=1              $ drives the scan flop and its wire
xhit_p hit late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WIRE LOADS
* Estimated routing, removed once the block is drawn
cw_pb4 pb4 vss 5f
cw_vt vt vss 2f
cw_vth vth vss 2f

.ends disc_open

* disc_open brings the clamp loop's break at the follower's gate out as second and
* clamp_gate for the stability bench. disc joins them.
.subckt disc vt vth hit vdd vss pb4
xopen vt vth hit vdd vss pb4 second second disc_open
.ends disc
