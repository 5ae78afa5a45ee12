* Channel level. Decks include this file; it is not a listed cell.
* frontend brings out both loops (sense, and vfb on each side) for the stability bench.
* channel joins sense to in, as the Kelvin connection at the pad would be, and closes the servo.
* frontend_open is frontend with the discriminator's clamp loop brought out as well
* (clamp_drive and clamp_gate). Keep the two alike. A deck that uses frontend_open must
* also hold a frontend or a channel, since the deck's cells are found by the listed name disc.

.subckt frontend in sense vfb_core vfb_servo tp inject code5 code4 code3 code2 code1 code0 hit iref vdd vss large
xcore in sense vfb_core out vt vdd vss nb1 pb1 nb2 large core
xservo out vfb_servo vdd vss nbs servo
xinjector in tp inject vdd vss injector
xthdac code5 code4 code3 code2 code1 code0 vth vdd vss pb3 nb3 thdac
xdisc vt vth hit vdd vss pb4 disc
xbias iref nb1 pb1 nb2 nbs pb3 nb3 pb4 vdd vss bias

* WIRE ESTIMATES
* Routes between blocks; they go once the channel is drawn.
cw_vt vt vss 20f
cw_vth vth vss 20f
cw_hit hit vss 10f
.ends frontend

.subckt frontend_open in sense vfb_core vfb_servo clamp_drive clamp_gate tp inject code5 code4 code3 code2 code1 code0 hit iref vdd vss large
xcore in sense vfb_core out vt vdd vss nb1 pb1 nb2 large core
xservo out vfb_servo vdd vss nbs servo
xinjector in tp inject vdd vss injector
xthdac code5 code4 code3 code2 code1 code0 vth vdd vss pb3 nb3 thdac
xdisc vt vth hit vdd vss pb4 clamp_drive clamp_gate disc_open
xbias iref nb1 pb1 nb2 nbs pb3 nb3 pb4 vdd vss bias

* WIRE ESTIMATES
cw_vt vt vss 20f
cw_vth vth vss 20f
cw_hit hit vss 10f
.ends frontend_open

.subckt channel in tp inject code5 code4 code3 code2 code1 code0 hit iref vdd vss large
xfrontend in in vfb vfb tp inject code5 code4 code3 code2 code1 code0 hit iref vdd vss large frontend
.ends channel
