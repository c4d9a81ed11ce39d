* review4 case 3: first charge share at enable, ideal switches, 8 units, Johnson phases, 1.5 kohm load
.param vh=3.6
vvin vin 0 {vh}
.model switch sw vt=0.5 vh=0 ron=5 roff=1e12
* drain junctions of the four switches, which stay in place when a domain does not switch
.model junction d is=1e-14 n=1

* A: every switch works
cdecapa vouta 0 2e-11
rloada vouta 0 1500
vp1a0 p1a0 0 pwl(0.00000e+00 0 5.00000e-10 0 6.00000e-10 1 3.28333e-08 1 3.29333e-08 0 6.66667e-08 0) r=0
vp2a0 p2a0 0 pwl(0.00000e+00 0 3.38333e-08 0 3.39333e-08 1 6.61667e-08 1 6.62667e-08 0 6.66667e-08 0) r=0
s1a0 vin topa0 p1a0 0 switch
s2a0 topa0 vouta p2a0 0 switch
s3a0 bota0 vouta p1a0 0 switch
s4a0 bota0 0 p2a0 0 switch
ca0 topa0 bota0 2.23e-11
d1a0 topa0 vin junction
d2a0 0 topa0 junction
d3a0 bota0 vouta junction
d4a0 0 bota0 junction
vp1a1 p1a1 0 pwl(0.00000e+00 0 8.83333e-09 0 8.93333e-09 1 4.11667e-08 1 4.12667e-08 0 6.66667e-08 0) r=0
vp2a1 p2a1 0 pwl(0.00000e+00 1 7.83333e-09 1 7.93333e-09 0 4.21667e-08 0 4.22667e-08 1 6.66667e-08 1) r=0
s1a1 vin topa1 p1a1 0 switch
s2a1 topa1 vouta p2a1 0 switch
s3a1 bota1 vouta p1a1 0 switch
s4a1 bota1 0 p2a1 0 switch
ca1 topa1 bota1 2.23e-11
d1a1 topa1 vin junction
d2a1 0 topa1 junction
d3a1 bota1 vouta junction
d4a1 0 bota1 junction
vp1a2 p1a2 0 pwl(0.00000e+00 0 1.71667e-08 0 1.72667e-08 1 4.95000e-08 1 4.96000e-08 0 6.66667e-08 0) r=0
vp2a2 p2a2 0 pwl(0.00000e+00 1 1.61667e-08 1 1.62667e-08 0 5.05000e-08 0 5.06000e-08 1 6.66667e-08 1) r=0
s1a2 vin topa2 p1a2 0 switch
s2a2 topa2 vouta p2a2 0 switch
s3a2 bota2 vouta p1a2 0 switch
s4a2 bota2 0 p2a2 0 switch
ca2 topa2 bota2 2.23e-11
d1a2 topa2 vin junction
d2a2 0 topa2 junction
d3a2 bota2 vouta junction
d4a2 0 bota2 junction
vp1a3 p1a3 0 pwl(0.00000e+00 0 2.55000e-08 0 2.56000e-08 1 5.78333e-08 1 5.79333e-08 0 6.66667e-08 0) r=0
vp2a3 p2a3 0 pwl(0.00000e+00 1 2.45000e-08 1 2.46000e-08 0 5.88333e-08 0 5.89333e-08 1 6.66667e-08 1) r=0
s1a3 vin topa3 p1a3 0 switch
s2a3 topa3 vouta p2a3 0 switch
s3a3 bota3 vouta p1a3 0 switch
s4a3 bota3 0 p2a3 0 switch
ca3 topa3 bota3 2.23e-11
d1a3 topa3 vin junction
d2a3 0 topa3 junction
d3a3 bota3 vouta junction
d4a3 0 bota3 junction
vp1a4 p1a4 0 pwl(0.00000e+00 0 3.38333e-08 0 3.39333e-08 1 6.61667e-08 1 6.62667e-08 0 6.66667e-08 0) r=0
vp2a4 p2a4 0 pwl(0.00000e+00 0 5.00000e-10 0 6.00000e-10 1 3.28333e-08 1 3.29333e-08 0 6.66667e-08 0) r=0
s1a4 vin topa4 p1a4 0 switch
s2a4 topa4 vouta p2a4 0 switch
s3a4 bota4 vouta p1a4 0 switch
s4a4 bota4 0 p2a4 0 switch
ca4 topa4 bota4 2.23e-11
d1a4 topa4 vin junction
d2a4 0 topa4 junction
d3a4 bota4 vouta junction
d4a4 0 bota4 junction
vp1a5 p1a5 0 pwl(0.00000e+00 1 7.83333e-09 1 7.93333e-09 0 4.21667e-08 0 4.22667e-08 1 6.66667e-08 1) r=0
vp2a5 p2a5 0 pwl(0.00000e+00 0 8.83333e-09 0 8.93333e-09 1 4.11667e-08 1 4.12667e-08 0 6.66667e-08 0) r=0
s1a5 vin topa5 p1a5 0 switch
s2a5 topa5 vouta p2a5 0 switch
s3a5 bota5 vouta p1a5 0 switch
s4a5 bota5 0 p2a5 0 switch
ca5 topa5 bota5 2.23e-11
d1a5 topa5 vin junction
d2a5 0 topa5 junction
d3a5 bota5 vouta junction
d4a5 0 bota5 junction
vp1a6 p1a6 0 pwl(0.00000e+00 1 1.61667e-08 1 1.62667e-08 0 5.05000e-08 0 5.06000e-08 1 6.66667e-08 1) r=0
vp2a6 p2a6 0 pwl(0.00000e+00 0 1.71667e-08 0 1.72667e-08 1 4.95000e-08 1 4.96000e-08 0 6.66667e-08 0) r=0
s1a6 vin topa6 p1a6 0 switch
s2a6 topa6 vouta p2a6 0 switch
s3a6 bota6 vouta p1a6 0 switch
s4a6 bota6 0 p2a6 0 switch
ca6 topa6 bota6 2.23e-11
d1a6 topa6 vin junction
d2a6 0 topa6 junction
d3a6 bota6 vouta junction
d4a6 0 bota6 junction
vp1a7 p1a7 0 pwl(0.00000e+00 1 2.45000e-08 1 2.46000e-08 0 5.88333e-08 0 5.89333e-08 1 6.66667e-08 1) r=0
vp2a7 p2a7 0 pwl(0.00000e+00 0 2.55000e-08 0 2.56000e-08 1 5.78333e-08 1 5.79333e-08 0 6.66667e-08 0) r=0
s1a7 vin topa7 p1a7 0 switch
s2a7 topa7 vouta p2a7 0 switch
s3a7 bota7 vouta p1a7 0 switch
s4a7 bota7 0 p2a7 0 switch
ca7 topa7 bota7 2.23e-11
d1a7 topa7 vin junction
d2a7 0 topa7 junction
d3a7 bota7 vouta junction
d4a7 0 bota7 junction

* B: the bottom domain never switches
cdecapb voutb 0 2e-11
rloadb voutb 0 1500
vp1b0 p1b0 0 pwl(0.00000e+00 0 5.00000e-10 0 6.00000e-10 1 3.28333e-08 1 3.29333e-08 0 6.66667e-08 0) r=0
vp2b0 p2b0 0 pwl(0.00000e+00 0 3.38333e-08 0 3.39333e-08 1 6.61667e-08 1 6.62667e-08 0 6.66667e-08 0) r=0
s1b0 vin topb0 p1b0 0 switch
s2b0 topb0 voutb p2b0 0 switch
s3b0 botb0 voutb 0 0 switch
s4b0 botb0 0 0 0 switch
cb0 topb0 botb0 2.23e-11
d1b0 topb0 vin junction
d2b0 0 topb0 junction
d3b0 botb0 voutb junction
d4b0 0 botb0 junction
vp1b1 p1b1 0 pwl(0.00000e+00 0 8.83333e-09 0 8.93333e-09 1 4.11667e-08 1 4.12667e-08 0 6.66667e-08 0) r=0
vp2b1 p2b1 0 pwl(0.00000e+00 1 7.83333e-09 1 7.93333e-09 0 4.21667e-08 0 4.22667e-08 1 6.66667e-08 1) r=0
s1b1 vin topb1 p1b1 0 switch
s2b1 topb1 voutb p2b1 0 switch
s3b1 botb1 voutb 0 0 switch
s4b1 botb1 0 0 0 switch
cb1 topb1 botb1 2.23e-11
d1b1 topb1 vin junction
d2b1 0 topb1 junction
d3b1 botb1 voutb junction
d4b1 0 botb1 junction
vp1b2 p1b2 0 pwl(0.00000e+00 0 1.71667e-08 0 1.72667e-08 1 4.95000e-08 1 4.96000e-08 0 6.66667e-08 0) r=0
vp2b2 p2b2 0 pwl(0.00000e+00 1 1.61667e-08 1 1.62667e-08 0 5.05000e-08 0 5.06000e-08 1 6.66667e-08 1) r=0
s1b2 vin topb2 p1b2 0 switch
s2b2 topb2 voutb p2b2 0 switch
s3b2 botb2 voutb 0 0 switch
s4b2 botb2 0 0 0 switch
cb2 topb2 botb2 2.23e-11
d1b2 topb2 vin junction
d2b2 0 topb2 junction
d3b2 botb2 voutb junction
d4b2 0 botb2 junction
vp1b3 p1b3 0 pwl(0.00000e+00 0 2.55000e-08 0 2.56000e-08 1 5.78333e-08 1 5.79333e-08 0 6.66667e-08 0) r=0
vp2b3 p2b3 0 pwl(0.00000e+00 1 2.45000e-08 1 2.46000e-08 0 5.88333e-08 0 5.89333e-08 1 6.66667e-08 1) r=0
s1b3 vin topb3 p1b3 0 switch
s2b3 topb3 voutb p2b3 0 switch
s3b3 botb3 voutb 0 0 switch
s4b3 botb3 0 0 0 switch
cb3 topb3 botb3 2.23e-11
d1b3 topb3 vin junction
d2b3 0 topb3 junction
d3b3 botb3 voutb junction
d4b3 0 botb3 junction
vp1b4 p1b4 0 pwl(0.00000e+00 0 3.38333e-08 0 3.39333e-08 1 6.61667e-08 1 6.62667e-08 0 6.66667e-08 0) r=0
vp2b4 p2b4 0 pwl(0.00000e+00 0 5.00000e-10 0 6.00000e-10 1 3.28333e-08 1 3.29333e-08 0 6.66667e-08 0) r=0
s1b4 vin topb4 p1b4 0 switch
s2b4 topb4 voutb p2b4 0 switch
s3b4 botb4 voutb 0 0 switch
s4b4 botb4 0 0 0 switch
cb4 topb4 botb4 2.23e-11
d1b4 topb4 vin junction
d2b4 0 topb4 junction
d3b4 botb4 voutb junction
d4b4 0 botb4 junction
vp1b5 p1b5 0 pwl(0.00000e+00 1 7.83333e-09 1 7.93333e-09 0 4.21667e-08 0 4.22667e-08 1 6.66667e-08 1) r=0
vp2b5 p2b5 0 pwl(0.00000e+00 0 8.83333e-09 0 8.93333e-09 1 4.11667e-08 1 4.12667e-08 0 6.66667e-08 0) r=0
s1b5 vin topb5 p1b5 0 switch
s2b5 topb5 voutb p2b5 0 switch
s3b5 botb5 voutb 0 0 switch
s4b5 botb5 0 0 0 switch
cb5 topb5 botb5 2.23e-11
d1b5 topb5 vin junction
d2b5 0 topb5 junction
d3b5 botb5 voutb junction
d4b5 0 botb5 junction
vp1b6 p1b6 0 pwl(0.00000e+00 1 1.61667e-08 1 1.62667e-08 0 5.05000e-08 0 5.06000e-08 1 6.66667e-08 1) r=0
vp2b6 p2b6 0 pwl(0.00000e+00 0 1.71667e-08 0 1.72667e-08 1 4.95000e-08 1 4.96000e-08 0 6.66667e-08 0) r=0
s1b6 vin topb6 p1b6 0 switch
s2b6 topb6 voutb p2b6 0 switch
s3b6 botb6 voutb 0 0 switch
s4b6 botb6 0 0 0 switch
cb6 topb6 botb6 2.23e-11
d1b6 topb6 vin junction
d2b6 0 topb6 junction
d3b6 botb6 voutb junction
d4b6 0 botb6 junction
vp1b7 p1b7 0 pwl(0.00000e+00 1 2.45000e-08 1 2.46000e-08 0 5.88333e-08 0 5.89333e-08 1 6.66667e-08 1) r=0
vp2b7 p2b7 0 pwl(0.00000e+00 0 2.55000e-08 0 2.56000e-08 1 5.78333e-08 1 5.79333e-08 0 6.66667e-08 0) r=0
s1b7 vin topb7 p1b7 0 switch
s2b7 topb7 voutb p2b7 0 switch
s3b7 botb7 voutb 0 0 switch
s4b7 botb7 0 0 0 switch
cb7 topb7 botb7 2.23e-11
d1b7 topb7 vin junction
d2b7 0 topb7 junction
d3b7 botb7 voutb junction
d4b7 0 botb7 junction

.ic v(topa0)=0 v(topa1)=0 v(topa2)=0 v(topa3)=0 v(topa4)=0 v(topa5)=0 v(topa6)=0 v(topa7)=0 v(bota0)=0 v(bota1)=0 v(bota2)=0 v(bota3)=0 v(bota4)=0 v(bota5)=0 v(bota6)=0 v(bota7)=0 v(topb0)=0 v(topb1)=0 v(topb2)=0 v(topb3)=0 v(topb4)=0 v(topb5)=0 v(topb6)=0 v(topb7)=0 v(botb0)=0 v(botb1)=0 v(botb2)=0 v(botb3)=0 v(botb4)=0 v(botb5)=0 v(botb6)=0 v(botb7)=0 v(vouta)=0 v(voutb)=0

.control
set num_threads=1
tran 20p 2.66667e-06 uic
let stop_level = 0.425 * 3.6
let predicted = 0.475 * 3.6
let phase_1_count = v(p1a0) + v(p1a1) + v(p1a2) + v(p1a3) + v(p1a4) + v(p1a5) + v(p1a6) + v(p1a7)
let phase_2_count = v(p2a0) + v(p2a1) + v(p2a2) + v(p2a3) + v(p2a4) + v(p2a5) + v(p2a6) + v(p2a7)
meas tran units_in_phase_1 find phase_1_count at=1n
meas tran units_in_phase_2 find phase_2_count at=1n
foreach name a b
  echo "circuit $name"
  meas tran share find v(vout$name) at=2n
  meas tran t_stop when v(vout$name)=stop_level rise=1
  meas tran settled avg v(vout$name) from=2.33333e-06 to=2.66667e-06
  meas tran vout_low min v(vout$name) from=3.33333e-07 to=2.66667e-06
  let band_low = 0.9 * settled
  let band_high = 1.1 * settled
  meas tran last_rise when v(vout$name)=band_low rise=last
  meas tran last_fall when v(vout$name)=band_high fall=last
  let predicted_low = 0.9 * predicted
  meas tran last_rise_predicted when v(vout$name)=predicted_low rise=last
  meas tran last_fall_predicted when v(vout$name)=predicted_low fall=last
end
.endc
.end
