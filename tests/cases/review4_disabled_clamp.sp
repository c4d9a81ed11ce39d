* review4 case 1: two sketches of an off-state clamp from VIN, disabled tile at VIN = 3.6 V, tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vh=3.6

* one unit with its switches open, and the top drivers on the rail vtl
.subckt half_open vin vout vtl
xs1 top g1 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2 top g2 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3 bot vout vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4 bot 0 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc top bot cap_cmim w=122u l=122u
xptb t1y vin vin vin sg13_hv_pmos w=4u l=0.4u
xntb t1y vin vtl 0 sg13_hv_nmos w=2u l=0.45u
xptc g1 t1y vin vin sg13_hv_pmos w=16u l=0.4u
xntc g1 t1y vtl 0 sg13_hv_nmos w=8u l=0.45u
xpte g2 vin vin vin sg13_hv_pmos w=6u l=0.4u
xnte g2 vin vtl 0 sg13_hv_nmos w=3u l=0.45u
.ends

.subckt stack top bottom
xk1 top top nk1 0 sg13_hv_nmos w=0.3u l=1u
xk2 nk1 nk1 nk2 0 sg13_hv_nmos w=0.3u l=1u
xk3 nk2 nk2 bottom 0 sg13_hv_nmos w=0.3u l=1u
.ends

.subckt stack_wide top bottom
xk1 top top nk1 0 sg13_hv_nmos w=240u l=1u ng=48
xk2 nk1 nk1 nk2 0 sg13_hv_nmos w=240u l=1u ng=48
xk3 nk2 nk2 bottom 0 sg13_hv_nmos w=240u l=1u ng=48
.ends

vvin vin 0 {vh}
ven en 0 0

* A: only the top-domain low rail is held, joined to VOUT while EN is high
.model isolate sw vt=0.6 vh=0.1 ron=1 roff=1e12
vma vin vina 0
cdecapa vouta 0 20p
rloada vouta 0 1.5k
sisolate vtla vouta en 0 isolate
xclampa vina vtla stack
xa vin vouta vtla half_open

* B: VOUT itself is held, top drivers on VOUT
vmb vin vinb 0
cdecapb voutb 0 20p
rloadb voutb 0 1.5k
xclampb vinb voutb stack_wide
xb vin voutb voutb half_open

* stack currents in operation, rail at 0.45 and 0.5 of VIN
vrail rail 0 1.62
vmc vin vinc 0
xclampc vinc rail stack
vmd vin vind 0
xclampd vind rail stack_wide

.control
set num_threads=1
op
echo "A: rail clamp"
print v(vouta) v(vtla) v(xa.top) i(vma)
print v(vin)-v(vtla) v(xa.g1)-v(xa.top) v(xa.top)-v(xa.g2) v(xa.g2)-v(vouta)
echo "B: VOUT clamp"
print v(voutb) v(xb.top) i(vmb)
print v(vin)-v(voutb) v(xb.g1)-v(xb.top) v(xb.top)-v(xb.g2) v(xb.g2)-v(voutb)
echo "in operation, rail at 1.62 V"
print i(vmc) i(vmd)
alter vrail dc = 1.8
op
echo "in operation, rail at 1.8 V"
print i(vmc) i(vmd)
.endc
.end
