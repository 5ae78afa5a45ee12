.subckt core in sense vfb out vt vdd vss nb1 pb1 nb2

* REGULATED COMMON GATE
* M1 in moderate inversion near 2.5 uA/um: gm about 3 mS at 150 uA with body effect
xm1 out g1 in vss sg13_lv_nmos w=60u l=0.3u ng=12
* M2 wide for gm2 near 3.7 mS and V(in) near 0.3 V, which leaves IB2 in saturation 30 mV under
* 1.08 V. Its gm also divides the IB2 noise that the SiPM admittance turns into current.
xm2 g1 sense vss vss sg13_lv_nmos w=240u l=0.5u ng=48
* IB2, 150 uA from pb1, L = 2 um for the regulator gain and a lower gm for its noise
xib2 g1 pb1 vdd vdd sg13_lv_pmos w=112u l=2u ng=56
* C12, dominant pole of the regulation loop, about 1 pF with Cgs1 and Cgd2
xc12 g1 vss cap_cmim w=22u l=22u

* INPUT SINK
* 2 um fingers as in the nb1 reference, so the density carries over
xsink in nb1 vss vss sg13_lv_nmos w=30u l=1u ng=15

* INPUT CLAMP
* Off at rest. A large pulse pulling in below about 0.1 V turns it on, and it feeds
* the array current from vdd so that in stays above -0.3 V.
xinclamp vdd clamp_gate in vss sg13_lv_nmos w=320u l=0.13u ng=32
* gate near one short-channel VGS at low density, held by its own decoupling
xclamp_ref clamp_gate clamp_gate vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_feed clamp_gate pb1 vdd vdd sg13_lv_pmos w=1u l=1u
* A MOS capacitor here left the operating point without a solution at ff_cold.
xclamp_cap clamp_gate vss cap_cmim w=20u l=20u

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
