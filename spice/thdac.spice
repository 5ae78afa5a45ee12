.subckt thdac code5 code4 code3 code2 code1 code0 vth vdd vss pb3 nb3
* LSB unit width, 0.36 uA at tt on pb3. It puts the highest code that a 1 p.e. pulse fires at 10
* at tt, in the middle of the widths that give 10 (1.45 to 1.52 um). I_LSB is set here and nowhere else.
.param wunit=1.49u

* REPLICA OF THE TIA OUTPUT
* The sink is a five-deep stack of 2 um fingers on nb3, 2 uA, a fifth of the TIA sink
* stacked the same way with five fingers.
xreplica_sink1 replica_diode nb3 replica_stack1 vss sg13_lv_nmos w=2u l=1u
xreplica_sink2 replica_stack1 nb3 replica_stack2 vss sg13_lv_nmos w=2u l=1u
xreplica_sink3 replica_stack2 nb3 replica_stack3 vss sg13_lv_nmos w=2u l=1u
xreplica_sink4 replica_stack3 nb3 replica_stack4 vss sg13_lv_nmos w=2u l=1u
xreplica_sink5 replica_stack4 nb3 vss vss sg13_lv_nmos w=2u l=1u
* diode of 2 units at 1 uA each, as in the TIA
xreplica_diode1 replica_diode replica_diode vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_diode2 replica_diode replica_diode vdd vdd sg13_lv_pmos w=4u l=1u
* output of 5 units into R_D, as the TIA output
xreplica_out1 vth replica_diode vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_out2 vth replica_diode vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_out3 vth replica_diode vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_out4 vth replica_diode vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_out5 vth replica_diode vdd vdd sg13_lv_pmos w=4u l=1u

* BIT SOURCES
* bit k is 2^k unit fingers, so narrow-width effects scale with the weight
xsource0 bit0 pb3 vdd vdd sg13_lv_pmos w={1*wunit} l=4u
xsource1 bit1 pb3 vdd vdd sg13_lv_pmos w={2*wunit} l=4u ng=2
xsource2 bit2 pb3 vdd vdd sg13_lv_pmos w={4*wunit} l=4u ng=4
xsource3 bit3 pb3 vdd vdd sg13_lv_pmos w={8*wunit} l=4u ng=8
xsource4 bit4 pb3 vdd vdd sg13_lv_pmos w={16*wunit} l=4u ng=16
xsource5 bit5 pb3 vdd vdd sg13_lv_pmos w={32*wunit} l=4u ng=32

* STEERING SWITCHES
* widths follow the bit weight, so every source sits at the same drain voltage
xsteer0 vth steer0 bit0 vdd sg13_lv_pmos w=0.3u l=0.13u
xdump0 vss dump0 bit0 vdd sg13_lv_pmos w=0.3u l=0.13u
xsteer1 vth steer1 bit1 vdd sg13_lv_pmos w=0.6u l=0.13u
xdump1 vss dump1 bit1 vdd sg13_lv_pmos w=0.6u l=0.13u
xsteer2 vth steer2 bit2 vdd sg13_lv_pmos w=1.2u l=0.13u
xdump2 vss dump2 bit2 vdd sg13_lv_pmos w=1.2u l=0.13u
xsteer3 vth steer3 bit3 vdd sg13_lv_pmos w=2.4u l=0.13u
xdump3 vss dump3 bit3 vdd sg13_lv_pmos w=2.4u l=0.13u
xsteer4 vth steer4 bit4 vdd sg13_lv_pmos w=4.8u l=0.13u
xdump4 vss dump4 bit4 vdd sg13_lv_pmos w=4.8u l=0.13u
xsteer5 vth steer5 bit5 vdd sg13_lv_pmos w=9.6u l=0.13u
xdump5 vss dump5 bit5 vdd sg13_lv_pmos w=9.6u l=0.13u

* SWITCH DRIVES
* steer is the code bit inverted, dump is steer inverted
xsteer_n0 steer0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsteer_p0 steer0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdump_n0 dump0 steer0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdump_p0 dump0 steer0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsteer_n1 steer1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsteer_p1 steer1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdump_n1 dump1 steer1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdump_p1 dump1 steer1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsteer_n2 steer2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsteer_p2 steer2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdump_n2 dump2 steer2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdump_p2 dump2 steer2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsteer_n3 steer3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsteer_p3 steer3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdump_n3 dump3 steer3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdump_p3 dump3 steer3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsteer_n4 steer4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsteer_p4 steer4 code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdump_n4 dump4 steer4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdump_p4 dump4 steer4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsteer_n5 steer5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsteer_p5 steer5 code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdump_n5 dump5 steer5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdump_p5 dump5 steer5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* R_D
* same two rppd units as R_T, and the same filter capacitor
xrd1 vth rd1 vss rppd w=1u l=20u b=0
xrd2 rd1 vss vss rppd w=1u l=20u b=0
xcvth vth vss cap_cmim w=6u l=6u

* WIRE ESTIMATES
* Bus from the switch array to R_D. It goes once the block is drawn.
cw_vth vth vss 10f
.ends thdac
