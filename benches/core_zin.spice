core input impedance at 10 MHz, 1 pF cap_cmim on in, bias from kit devices

vdd vdd 0 {vdd}

* BIAS LINES
* 10 uA diodes as in the bias block; nb1 and nb2 share the NMOS one.
inb vdd nbias 10u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=1u
xnbcap 0 nbias 0 0 sg13_lv_nmos w=10u l=10u
ipb pb1 0 10u
xpb pb1 pb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xpbcap vdd pb1 vdd vdd sg13_lv_pmos w=10u l=10u

* OUTPUT LEVEL SERVO
* The servo's own devices at its own sizes, so that out and the trim current sit where the
* channel puts them.
inbs vdd nbs 2u
xnbs nbs nbs 0 0 sg13_lv_nmos w=2u l=2u
xref ref ref vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xrefsink ref nbs 0 0 sg13_lv_nmos w=1u l=2u
xtail1 tail nbs mid 0 sg13_lv_nmos w=0.5u l=2u
xtail2 mid nbs 0 0 sg13_lv_nmos w=0.5u l=2u
xpa dn out tail 0 sg13_lv_nmos w=1u l=4u
xpb2 vfb ref tail 0 sg13_lv_nmos w=1u l=4u
xla dn dn vdd vdd sg13_lv_pmos w=2u l=2u
xlb vfb dn vdd vdd sg13_lv_pmos w=2u l=2u
xcs vdd vfb vdd vdd sg13_lv_pmos w=10u l=10u m=4

* CORE
* sense joined to in, as the channel joins them at the pad
xcore in in vfb out vt vdd 0 nbias pb1 nbias 0 core
xcin in 0 cap_cmim w=26u l=26u
itest 0 in dc 0 ac 1

.control
set num_threads=1
op
let in_level_v = v(in)
let out_level_v = v(out)
print in_level_v out_level_v
ac dec 20 100k 1g
meas ac zin_ohm find vm(in) at=10e6
.endc
.end
