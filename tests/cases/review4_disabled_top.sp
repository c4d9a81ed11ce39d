* review4 case 1: disabled tile at VIN = 3.6 V, top domain of one unit while the load discharges VOUT, tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vh=3.6 vo=1.71

vvin vin 0 {vh}

* VOUT with 20 pF of decap and the load
cdecap vout 0 20p
rload vout 0 1.5k
iload vout 0 0

* one unit left in phase 1 with every switch open
xs1 top g1 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2 top g2 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3 bot vout vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4 bot 0 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc top bot cap_cmim w=122u l=122u

* top drivers of S1 and S2 between VIN and VOUT, inputs held by the level shifters
xptb t1y vin vin vin sg13_hv_pmos w=4u l=0.4u
xntb t1y vin vout 0 sg13_hv_nmos w=2u l=0.45u
xptc g1 t1y vin vin sg13_hv_pmos w=16u l=0.4u
xntc g1 t1y vout 0 sg13_hv_nmos w=8u l=0.45u
xpte g2 vin vin vin sg13_hv_pmos w=6u l=0.4u
xnte g2 vin vout 0 sg13_hv_nmos w=3u l=0.45u

.ic v(vout)={vo} v(top)={vh} v(bot)={vo} v(g1)={vh} v(t1y)={vo} v(g2)={vo}

.control
set num_threads=1
let limit = 3.6 - 3.3

tran 1n 2u
  echo "load: 1.5 kohm"
  meas tran t_limit when v(vout)=limit fall=1
  meas tran vout_end find v(vout) at=2u
  meas tran top_end find v(top) at=2u
  meas tran bot_end find v(bot) at=2u
  let tb_vgs = v(vin) - v(vout)
  let tc_vsg = v(vin) - v(t1y)
  let s1_vgd = v(g1) - v(top)
  let s2_vgd = v(top) - v(g2)
  meas tran tb_vgs_end find tb_vgs at=2u
  meas tran tc_vsg_end find tc_vsg at=2u
  meas tran s1_vgd_end find s1_vgd at=2u
  meas tran s2_vgd_end find s2_vgd at=2u

alter rload = 1e12
alter iload dc = 1m
tran 1n 2u
  echo "load: 1 mA sink"
  meas tran t_limit when v(vout)=limit fall=1
  meas tran vout_end find v(vout) at=2u
  meas tran top_end find v(top) at=2u
  meas tran bot_end find v(bot) at=2u
  let tb_vgs = v(vin) - v(vout)
  let tc_vsg = v(vin) - v(t1y)
  let s1_vgd = v(g1) - v(top)
  let s2_vgd = v(top) - v(g2)
  meas tran tb_vgs_end find tb_vgs at=2u
  meas tran tc_vsg_end find tc_vsg at=2u
  meas tran s1_vgd_end find s1_vgd at=2u
  meas tran s2_vgd_end find s2_vgd at=2u

* long-term state, set by leakage alone
alter iload dc = 0
alter rload = 1.5k
op
echo "operating point, 1.5 kohm load"
print v(vout) v(top) v(bot) v(g1) v(t1y) v(g2)
print v(vin)-v(t1y) v(vin)-v(vout) v(g1)-v(top) v(top)-v(g2)

alter rload = 1e12
op
echo "operating point, no load"
print v(vout) v(top) v(bot)
print v(vin)-v(vout) v(g1)-v(top) v(top)-v(g2)
.endc
.end
