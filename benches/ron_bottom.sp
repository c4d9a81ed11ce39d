* On-resistance of S3 and S4 in cc_switch_bottom, 50 mV across the channel
.param drop=0.05

* S3 on with its gate at 0 V, S4 off with its gate at 0 V
Xs3 s3_vout s3_bot s3_vss s3_g3 s3_g4 cc_switch_bottom
Vs3_vout s3_vout 0 {vdd/2}
Vs3_bot s3_bot 0 {vdd/2-drop}
Vs3_vss s3_vss 0 0
Vs3_g3 s3_g3 0 0
Vs3_g4 s3_g4 0 0

* S4 on with its gate at VIN/2, S3 off with its gate on VOUT
Xs4 s4_vout s4_bot s4_vss s4_g3 s4_g4 cc_switch_bottom
Vs4_vout s4_vout 0 {vdd/2}
Vs4_bot s4_bot 0 {drop}
Vs4_vss s4_vss 0 0
Vs4_g3 s4_g3 0 {vdd/2}
Vs4_g4 s4_g4 0 {vdd/2}

* Each switch's current is taken at its own source pin. S3's well shares VOUT, and its
* junctions are reverse biased by the 50 mV only.
.control
set num_threads=1
op
let s3_ohm = (v(s3_bot) - v(s3_vout)) / i(vs3_vout)
let s4_ohm = (v(s4_bot) - v(s4_vss)) / i(vs4_vss)
print s3_ohm s4_ohm
.endc
.end
