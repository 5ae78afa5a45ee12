* SUPPLIES
vsupply vdd 0 {vdd}
vblock vdd_block 0 {vdd}

* PB4 LINE AS THE BIAS BLOCK MAKES IT
xbias_diode bias_diode bias_diode vdd vdd sg13_lv_pmos w=5u l=1u ng=1
ibias bias_diode 0 10u
xbias_filter bias_diode pb4 0 rppd w=0.5u l=390u b=0     $ about 200 kOhm
xbias_cap pb4 vdd cap_cmim w=36.5u l=36.5u               $ about 2 pF

* SOURCES
* Both inputs see about 20 kOhm and 50 fF, as from the TIA and from R_D.
vthreshold vth_source 0 87m
rthreshold vth_source vth 20k
cthreshold vth 0 50f
vsignal vt_source 0 pwl(0 62m 300n 62m 3.8u 97m 4.0u 97m 7.5u 62m)
rsignal vt_source vt 20k
csignal vt 0 50f

xdut vt vth hit vdd_block 0 pb4 disc

* NEXT STAGE
* Scan flop clock pin and its wire
cload hit 0 20f
xload_n hit_load hit 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xload_p hit_load hit vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
