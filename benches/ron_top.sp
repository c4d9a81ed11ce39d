* On-resistance of S1 and S2 in cc_switch_top, 50 mV across the channel
.param drop=0.05

* S1 on with its gate at VIN/2, S2 off with its gate on VOUT, RUN at VIN as while running
Xs1 s1_vin s1_top s1_vout s1_g1 s1_g2 s1_run 0 cc_switch_top
Vs1_vin s1_vin 0 {vdd}
Vs1_top s1_top 0 {vdd-drop}
Vs1_vout s1_vout 0 {vdd/2}
Vs1_g1 s1_g1 0 {vdd/2}
Vs1_g2 s1_g2 0 {vdd/2}
Vs1_run s1_run 0 {vdd}

* S2 on with its gate and RUN at VIN, S1 off with its gate at VIN; the figure spans both devices of S2, TOP to VOUT
Xs2 s2_vin s2_top s2_vout s2_g1 s2_g2 s2_run 0 cc_switch_top
Vs2_vin s2_vin 0 {vdd}
Vs2_top s2_top 0 {vdd/2+drop}
Vs2_vout s2_vout 0 {vdd/2}
Vs2_g1 s2_g1 0 {vdd}
Vs2_g2 s2_g2 0 {vdd}
Vs2_run s2_run 0 {vdd}

* Each switch's current is taken at its own source pin, which carries nothing of the other device.
.control
set num_threads=1
op
let s1_ohm = (v(s1_top) - v(s1_vin)) / i(vs1_vin)
let s2_ohm = (v(s2_top) - v(s2_vout)) / i(vs2_vout)
print s1_ohm s2_ohm
.endc
.end
