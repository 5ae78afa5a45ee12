.subckt core in sense vfb out vt vdd vss nb1 pb1 nb2 large

* REGULATED COMMON GATE
* M1 in moderate inversion near 2.5 uA/um: gm about 3 mS at 150 uA with body effect
xm1 out g1 in vss sg13_lv_nmos w=60u l=0.3u ng=12
* M2 wide for gm2 near 3.7 mS and V(in) near 0.3 V, which leaves IB2 in saturation 30 mV under
* 1.08 V. Its gm also divides the IB2 noise that the SiPM admittance turns into current.
xm2 g1 sense vss vss sg13_lv_nmos w=240u l=0.5u ng=48
* IB2, 150 uA from pb1, L = 2 um for the regulator gain and a lower gm for its noise
xib2 g1 pb1 vdd vdd sg13_lv_pmos w=112u l=2u ng=56
* C12, dominant pole of the regulation loop, about 1 pF with Cgs1, Cgd2 and the second
* IB2's and M2's drains, which took the place of a 22 um square
xc12 g1 vss cap_cmim w=18u l=18u

* LARGE-SIPM SETTING
* large high adds a second IB2 and a second M2 at the same densities, so V(in) and IB2's
* headroom hold while the regulator's current and gm2 double. Its series noise, which the
* 320 pF array turns into current, falls by about a square root of two.
* Second M2, as M2. Switched at its source, which floats up when off, so that its gate
* loads in little in the default setting.
xm2b g1 sense m2b_source vss sg13_lv_nmos w=240u l=0.5u ng=48
* About 13 Ohm, 5 % degeneration at gm2
xm2b_switch m2b_source large vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* Second IB2, as IB2. On pb1 at all times and switched at its drain, since switching its
* gate instead drew 0.9 pC from the filtered pb1 line, which then took 30 us to settle.
xib2b ib2b_drain pb1 vdd vdd sg13_lv_pmos w=112u l=2u ng=56
* Drain switch, 25 to 60 mV at 150 uA over the corners, which the second IB2's headroom
* takes. A wider one loads g1 and slows the loop in both settings.
xib2b_switch g1 large_n ib2b_drain vdd sg13_lv_pmos w=40u l=0.13u ng=8
xlarge_inv_n large_n large vss vss sg13_lv_nmos w=0.5u l=0.13u
xlarge_inv_p large_n large vdd vdd sg13_lv_pmos w=1u l=0.13u
xlarge_buf_n large_buf large_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xlarge_buf_p large_buf large_n vdd vdd sg13_lv_pmos w=1u l=0.13u
* CHARGE COMPENSATION
* When the switch closes, the second IB2's drain falls about 0.6 V, and the change of its
* channel and Cgd pulls about 0.15 pC from pb1 (35 mV there). A capacitor from the
* buffered bit puts back about as much, so the line moves a few mV and settles in 1 us.
xcompensation large_buf pb1 cap_cmim w=10u l=10u

* INPUT SINK
* 2 um fingers as in the nb1 reference, so the density carries over
xsink in nb1 vss vss sg13_lv_nmos w=30u l=1u ng=15

* INPUT CLAMP
* Off at rest. A large pulse pulling in below about 0.1 V turns it on, and it feeds the array
* current from vdd so that in stays above -0.3 V. Its gate is referred to a replica of V(in)
* through a reference device of the clamp's own L at the clamp's VDS, less a drop of
* n VT ln(k), so that at rest the clamp carries a fixed fraction of the reference current
* (about 1 uA) at every corner, whatever V(in), the threshold and DIBL do.
* 560 um at L = 0.3 um holds in at -0.27 V at ff, 1.08 V, 70 C and -0.2 V at ss_hot with
* the gate capacitance below. L as the reference's, long enough that DIBL differs little
* between them.
xinclamp vdd clamp_gate in vss sg13_lv_nmos w=560u l=0.3u ng=56
* Replica of V(in): one 5 um finger of M2 at M2's 0.625 uA/um, fed 3.1 uA through the reference
xclamp_rep rep rep vss vss sg13_lv_nmos w=5u l=0.5u
* Reference, the clamp's L with its drain on vdd like the clamp's and its source on the replica
* like the clamp's on in. 20 um at 3.1 uA, 0.16 uA/um, a low density that the drop divides.
xclamp_ref vdd clamp_ref rep vss sg13_lv_nmos w=20u l=0.3u ng=4
* One replica finger as the mirror closes the loop: clamp_ref settles where the reference
* carries the feed's 3.1 uA
xclamp_mirror clamp_ref rep vss vss sg13_lv_nmos w=5u l=0.5u
* 3.1 uA each from pb1 at its 2.5 uA/um, to the reference loop and to the drop's diode
xclamp_feed clamp_ref pb1 vdd vdd sg13_lv_pmos w=1.25u l=1u
xclamp_feed_diode clamp_gate pb1 vdd vdd sg13_lv_pmos w=1.25u l=1u
* 16 um2 of gate that makes clamp_ref the loop's dominant pole: no overshoot at any corner
xclamp_ref_cap vdd clamp_ref vdd vdd sg13_lv_pmos w=4u l=4u
* DROP
* A follower at 3.1 uA/um and a diode at 0.013 uA/um share their source shift, so the gate
* sits n VT ln(k) under clamp_ref. The drop grows with temperature as the clamp's subthreshold
* slope does (0.15 V at 0 C, 0.17 to 0.18 V at 70 C), and the leak stays within 0.7 to 2 uA.
* 1 um at 3.1 uA/um, twenty times the reference's density
xclamp_shift vdd clamp_ref shift vss sg13_lv_nmos w=1u l=0.3u
* 240 um sets the ratio for about 1 uA of leak in the 560 um clamp
xclamp_diode clamp_gate clamp_gate shift vss sg13_lv_nmos w=240u l=0.3u ng=24
* 6.25 uA, two fingers of the replica, for the follower and the diode
xclamp_sink shift rep vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* GATE CAPACITANCE
* While in falls the clamp's gate-source capacitance pulls its gate down, and only these
* capacitors hold it, since the feed recharges the node at 3.1 uA. With the MIM alone the
* gate fell 97 mV and in reached -327 mV at ff, 1.08 V, 70 C.
* About 2 pF
xclamp_cap clamp_gate vss cap_cmim w=36u l=36u
* Eight NMOS gates on vss under the MIM: 8.3 pF at ff, 1.08 V, 70 C, where the gate rests
* just under the threshold, and 11 pF at ss_cold. 32 um units fill the MIM's height, and
* L = 4 um gives more capacitance per area there than L = 1 or 2 um. Separate units, as drawn,
* because one multi-finger device with its terminals shorted turned ngspice's transient
* operating point to NaN.
xclamp_gate_cap1 vss clamp_gate vss vss sg13_lv_nmos w=32u l=4u
xclamp_gate_cap2 vss clamp_gate vss vss sg13_lv_nmos w=32u l=4u
xclamp_gate_cap3 vss clamp_gate vss vss sg13_lv_nmos w=32u l=4u
xclamp_gate_cap4 vss clamp_gate vss vss sg13_lv_nmos w=32u l=4u
xclamp_gate_cap5 vss clamp_gate vss vss sg13_lv_nmos w=32u l=4u
xclamp_gate_cap6 vss clamp_gate vss vss sg13_lv_nmos w=32u l=4u
xclamp_gate_cap7 vss clamp_gate vss vss sg13_lv_nmos w=32u l=4u
xclamp_gate_cap8 vss clamp_gate vss vss sg13_lv_nmos w=32u l=4u

* OUTPUT LOAD
* main source carries 110 uA, the trim device the rest
xload out pb1 vdd vdd sg13_lv_pmos w=44u l=1u ng=22
* trim range about 0 to 80 uA over vfb, for the sink against load mismatch
xtrim out vfb vdd vdd sg13_lv_pmos w=24u l=1u ng=6
* clamp conducts only when out falls a threshold below vdd
xclamp vdd vdd out vss sg13_lv_nmos w=2u l=0.5u

* COUPLING
* 3.9 pF keeps the high-pass corner well below the 13.9 ns tail
xcc1 out tin cap_cmim w=36u l=36u
xcc2 out tin cap_cmim w=36u l=36u

* TIA
* Five-deep stack on nb2 for 10 uA that ignores its drain voltage, as the DAC replica does
xts1 tin nb2 ts1 vss sg13_lv_nmos w=10u l=1u ng=5
xts2 ts1 nb2 ts2 vss sg13_lv_nmos w=10u l=1u ng=5
xts3 ts2 nb2 ts3 vss sg13_lv_nmos w=10u l=1u ng=5
xts4 ts3 nb2 ts4 vss sg13_lv_nmos w=10u l=1u ng=5
xts5 ts4 nb2 vss vss sg13_lv_nmos w=10u l=1u ng=5
* Diode of 10 units and output of 5, so k = 0.5. The larger k with a smaller R_T
* lowers the output's own noise against the 1 p.e. step at the same baseline.
xd1 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd2 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd3 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd4 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd5 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd6 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd7 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd8 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd9 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xd10 tin tin vdd vdd sg13_lv_pmos w=4u l=1u
xo1 vt tin vdd vdd sg13_lv_pmos w=4u l=1u
xo2 vt tin vdd vdd sg13_lv_pmos w=4u l=1u
xo3 vt tin vdd vdd sg13_lv_pmos w=4u l=1u
xo4 vt tin vdd vdd sg13_lv_pmos w=4u l=1u
xo5 vt tin vdd vdd sg13_lv_pmos w=4u l=1u
* R_T, two units that R_D copies
xrt1 vt rt1 vss rppd w=1u l=20u b=0
xrt2 rt1 vss vss rppd w=1u l=20u b=0
* noise filter, with R_T a pole near 1 ns
xcvt vt vss cap_cmim w=6u l=6u

.ends core
