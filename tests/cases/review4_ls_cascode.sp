* review4 case 2: top level shifter pull-down stress, plain cascode against NMOS cascode, fast_cold
.lib cornerMOShv.lib mos_ff
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vh=3.6 vl=1.32 vo=1.7

* latch clamped by PMOS cascodes with gates on VOUT
.subckt ls_plain in inb x2 vin vout vss
xn1 d1 in vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xn2 d2 inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xc1 d1 vout x1 vin sg13_hv_pmos w=4u l=0.4u
xc2 d2 vout x2 vin sg13_hv_pmos w=4u l=0.4u
xp1 x1 x2 vin vin sg13_hv_pmos w=1u l=0.4u
xp2 x2 x1 vin vin sg13_hv_pmos w=1u l=0.4u
.ends

* the same with hv NMOS cascodes above the pull-downs, gates on vb
.subckt ls_nmos_cascode in inb x2 vin vout vss vb
xn1 d1 in vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xn2 d2 inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xk1 e1 vb d1 vss sg13_hv_nmos w=4u l=0.45u ng=2
xk2 e2 vb d2 vss sg13_hv_nmos w=4u l=0.45u ng=2
xc1 e1 vout x1 vin sg13_hv_pmos w=4u l=0.4u
xc2 e2 vout x2 vin sg13_hv_pmos w=4u l=0.4u
xp1 x1 x2 vin vin sg13_hv_pmos w=1u l=0.4u
xp2 x2 x1 vin vin sg13_hv_pmos w=1u l=0.4u
.ends

* top-domain output inverter into 50 fF
.subckt ls_out x2 out vin vout
xpo out x2 vin vin sg13_hv_pmos w=2u l=0.4u
xno out x2 vout 0 sg13_hv_nmos w=1u l=0.45u
cl out vout 50f
.ends

vvin vin 0 {vh}
vmeter vin vbtop 0
vvddl vddl 0 {vl}
vvout vout 0 {vo}
vsig in 0 pulse(0 {vl} 2n 0.1n 0.1n 10n 20n)
xpi inb in vddl vddl sg13_lv_pmos w=1u l=0.13u
xni inb in 0 0 sg13_lv_nmos w=0.5u l=0.13u

* cascode bias from VIN alone: two diode-connected hv PMOS over two hv NMOS
xb1 nb1 nb1 vbtop vbtop sg13_hv_pmos w=0.3u l=10u
xb2 vb vb nb1 nb1 sg13_hv_pmos w=0.3u l=10u
xb3 vb vb nb3 0 sg13_hv_nmos w=0.3u l=10u
xb4 nb3 nb3 0 0 sg13_hv_nmos w=0.3u l=10u

xa in inb xa2 vin vout 0 ls_plain
xao xa2 outa vin vout ls_out
xb in inb xb2 vin vout 0 vb ls_nmos_cascode
xbo xb2 outb vin vout ls_out

.control
set num_threads=1
option reltol=1e-4
foreach vout_level 1.7 0
  alter vvout dc = $vout_level
  tran 5p 42n
  echo "VOUT = $vout_level V"
  let pd_plain_1 = v(xa.d1) - v(in)
  let pd_plain_2 = v(xa.d2) - v(inb)
  let pd_casc_1 = v(xb.d1) - v(in)
  let pd_casc_2 = v(xb.d2) - v(inb)
  let nc_vgd = v(xb.e1) - v(vb)
  let nc_vgs = v(vb) - v(xb.d1)
  let pc_vgs = v(xb.x1) - v(vout)
  let pc_vgd = v(xb.e1) - v(vout)
  meas tran pd_plain_1_max max pd_plain_1 from=20n to=42n
  meas tran pd_plain_2_max max pd_plain_2 from=20n to=42n
  meas tran pd_casc_1_max max pd_casc_1 from=20n to=42n
  meas tran pd_casc_2_max max pd_casc_2 from=20n to=42n
  meas tran nc_vgd_max max nc_vgd from=20n to=42n
  meas tran nc_vgs_max max nc_vgs from=20n to=42n
  meas tran pc_vgs_max max pc_vgs from=20n to=42n
  meas tran pc_vgd_max max pc_vgd from=20n to=42n
  meas tran vb_mean avg v(vb) from=20n to=42n
  meas tran xa_low min v(xa2) from=20n to=42n
  meas tran xa_high max v(xa2) from=20n to=42n
  meas tran xb_low min v(xb2) from=20n to=42n
  meas tran xb_high max v(xb2) from=20n to=42n
  let mid = (3.6 + $vout_level) / 2
  meas tran outa_fall_ns trig v(in) val=0.66 rise=2 targ v(outa) val=mid fall=1 td=22n
  meas tran outa_rise_ns trig v(in) val=0.66 fall=2 targ v(outa) val=mid rise=1 td=32n
  meas tran outb_fall_ns trig v(in) val=0.66 rise=2 targ v(outb) val=mid fall=1 td=22n
  meas tran outb_rise_ns trig v(in) val=0.66 fall=2 targ v(outb) val=mid rise=1 td=32n
end

alter vvout dc = 1.7
foreach celsius -40 27 125
  option temp = $celsius
  op
  echo "bias at $celsius C"
  print v(vb) i(vmeter)
end
.endc
.end
