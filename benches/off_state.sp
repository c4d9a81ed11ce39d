* Eight disabled cc_switch_top into 1.5 kohm, VIN 3.6 V, RUN at 0 V, G1 and G2 at VIN - 3.0 V
* Run in a folder holding the extracted cc_switch_top.spice and the kit's .spiceinit (benches/off_state.py does both).
.lib cornerMOShv.lib mos_tt
.temp 27
.include cc_switch_top.spice

vvin vin 0 3.6
vrun run 0 0
vg1 g1 0 0.6
vg2 g2 0 0.6
rload vout 0 1.5k

* each unit's TOP is its own plate, held only by its devices
xu1 vin top1 vout g1 g2 run 0 cc_switch_top
xu2 vin top2 vout g1 g2 run 0 cc_switch_top
xu3 vin top3 vout g1 g2 run 0 cc_switch_top
xu4 vin top4 vout g1 g2 run 0 cc_switch_top
xu5 vin top5 vout g1 g2 run 0 cc_switch_top
xu6 vin top6 vout g1 g2 run 0 cc_switch_top
xu7 vin top7 vout g1 g2 run 0 cc_switch_top
xu8 vin top8 vout g1 g2 run 0 cc_switch_top

.control
set num_threads=1
op
print i(vvin) v(vin) v(vout) v(g1) v(g2) v(run)
print v(top1) v(top2) v(top3) v(top4) v(top5) v(top6) v(top7) v(top8)
print v(xu1.mid) v(xu2.mid) v(xu3.mid) v(xu4.mid) v(xu5.mid) v(xu6.mid) v(xu7.mid) v(xu8.mid)
.endc
.end
