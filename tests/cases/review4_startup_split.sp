* review4 case 3: start-up of the schematic study's split-rail tile, tt, 3.6 V, 1.5 kohm, every domain switching
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
vin vin 0 3.6
vdrv vdrv 0 3.6
rload vout 0 1.5k
xdecap vout 0 cap_cmim w=60.0u l=60.0u
vt1_0 t1_0 vout pulse(0 1.8 5.0000e-10 3e-10 3e-10 3.2033e-08 6.6667e-08)
vt2_0 t2_0 vout pulse(0 1.8 3.3833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb1_0 b1_0 0 pulse(0 1.8 5.0000e-10 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb2_0 b2_0 0 pulse(0 1.8 3.3833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
xpta0 t1x_0 t1_0 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xnta0 t1x_0 t1_0 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xptb0 t1y_0 t1x_0 vin vin sg13_hv_pmos w=4u l=0.4u ng=1
xntb0 t1y_0 t1x_0 vout 0 sg13_hv_nmos w=2u l=0.45u ng=1
xptc0 g1_0 t1y_0 vin vin sg13_hv_pmos w=16u l=0.4u ng=1
xntc0 g1_0 t1y_0 vout 0 sg13_hv_nmos w=8u l=0.45u ng=1
xptd0 t2x_0 t2_0 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xntd0 t2x_0 t2_0 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpte0 g2_0 t2x_0 vin vin sg13_hv_pmos w=6u l=0.4u ng=1
xnte0 g2_0 t2x_0 vout 0 sg13_hv_nmos w=3u l=0.45u ng=1
xpba0 b1x_0 b1_0 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnba0 b1x_0 b1_0 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbb0 b1y_0 b1x_0 vout vout sg13_hv_pmos w=4u l=0.4u ng=1
xnbb0 b1y_0 b1x_0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xpbc0 g3_0 b1y_0 vout vout sg13_hv_pmos w=16u l=0.4u ng=1
xnbc0 g3_0 b1y_0 0 0 sg13_hv_nmos w=8u l=0.45u ng=1
xpbd0 b2x_0 b2_0 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnbd0 b2x_0 b2_0 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbe0 g4_0 b2x_0 vout vout sg13_hv_pmos w=6u l=0.4u ng=1
xnbe0 g4_0 b2x_0 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xs1_0 top_0 g1_0 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2_0 top_0 g2_0 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3_0 bot_0 g3_0 vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4_0 bot_0 g4_0 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc0 top_0 bot_0 cap_cmim w=122.0u l=122.0u
vt1_1 t1_1 vout pulse(0 1.8 8.8333e-09 3e-10 3e-10 3.2033e-08 6.6667e-08)
vt2_1 t2_1 vout pulse(0 1.8 4.2167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb1_1 b1_1 0 pulse(0 1.8 8.8333e-09 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb2_1 b2_1 0 pulse(0 1.8 4.2167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
xpta1 t1x_1 t1_1 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xnta1 t1x_1 t1_1 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xptb1 t1y_1 t1x_1 vin vin sg13_hv_pmos w=4u l=0.4u ng=1
xntb1 t1y_1 t1x_1 vout 0 sg13_hv_nmos w=2u l=0.45u ng=1
xptc1 g1_1 t1y_1 vin vin sg13_hv_pmos w=16u l=0.4u ng=1
xntc1 g1_1 t1y_1 vout 0 sg13_hv_nmos w=8u l=0.45u ng=1
xptd1 t2x_1 t2_1 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xntd1 t2x_1 t2_1 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpte1 g2_1 t2x_1 vin vin sg13_hv_pmos w=6u l=0.4u ng=1
xnte1 g2_1 t2x_1 vout 0 sg13_hv_nmos w=3u l=0.45u ng=1
xpba1 b1x_1 b1_1 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnba1 b1x_1 b1_1 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbb1 b1y_1 b1x_1 vout vout sg13_hv_pmos w=4u l=0.4u ng=1
xnbb1 b1y_1 b1x_1 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xpbc1 g3_1 b1y_1 vout vout sg13_hv_pmos w=16u l=0.4u ng=1
xnbc1 g3_1 b1y_1 0 0 sg13_hv_nmos w=8u l=0.45u ng=1
xpbd1 b2x_1 b2_1 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnbd1 b2x_1 b2_1 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbe1 g4_1 b2x_1 vout vout sg13_hv_pmos w=6u l=0.4u ng=1
xnbe1 g4_1 b2x_1 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xs1_1 top_1 g1_1 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2_1 top_1 g2_1 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3_1 bot_1 g3_1 vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4_1 bot_1 g4_1 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc1 top_1 bot_1 cap_cmim w=122.0u l=122.0u
vt1_2 t1_2 vout pulse(0 1.8 1.7167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vt2_2 t2_2 vout pulse(0 1.8 5.0500e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb1_2 b1_2 0 pulse(0 1.8 1.7167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb2_2 b2_2 0 pulse(0 1.8 5.0500e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
xpta2 t1x_2 t1_2 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xnta2 t1x_2 t1_2 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xptb2 t1y_2 t1x_2 vin vin sg13_hv_pmos w=4u l=0.4u ng=1
xntb2 t1y_2 t1x_2 vout 0 sg13_hv_nmos w=2u l=0.45u ng=1
xptc2 g1_2 t1y_2 vin vin sg13_hv_pmos w=16u l=0.4u ng=1
xntc2 g1_2 t1y_2 vout 0 sg13_hv_nmos w=8u l=0.45u ng=1
xptd2 t2x_2 t2_2 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xntd2 t2x_2 t2_2 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpte2 g2_2 t2x_2 vin vin sg13_hv_pmos w=6u l=0.4u ng=1
xnte2 g2_2 t2x_2 vout 0 sg13_hv_nmos w=3u l=0.45u ng=1
xpba2 b1x_2 b1_2 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnba2 b1x_2 b1_2 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbb2 b1y_2 b1x_2 vout vout sg13_hv_pmos w=4u l=0.4u ng=1
xnbb2 b1y_2 b1x_2 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xpbc2 g3_2 b1y_2 vout vout sg13_hv_pmos w=16u l=0.4u ng=1
xnbc2 g3_2 b1y_2 0 0 sg13_hv_nmos w=8u l=0.45u ng=1
xpbd2 b2x_2 b2_2 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnbd2 b2x_2 b2_2 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbe2 g4_2 b2x_2 vout vout sg13_hv_pmos w=6u l=0.4u ng=1
xnbe2 g4_2 b2x_2 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xs1_2 top_2 g1_2 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2_2 top_2 g2_2 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3_2 bot_2 g3_2 vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4_2 bot_2 g4_2 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc2 top_2 bot_2 cap_cmim w=122.0u l=122.0u
vt1_3 t1_3 vout pulse(0 1.8 2.5500e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vt2_3 t2_3 vout pulse(0 1.8 5.8833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb1_3 b1_3 0 pulse(0 1.8 2.5500e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb2_3 b2_3 0 pulse(0 1.8 5.8833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
xpta3 t1x_3 t1_3 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xnta3 t1x_3 t1_3 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xptb3 t1y_3 t1x_3 vin vin sg13_hv_pmos w=4u l=0.4u ng=1
xntb3 t1y_3 t1x_3 vout 0 sg13_hv_nmos w=2u l=0.45u ng=1
xptc3 g1_3 t1y_3 vin vin sg13_hv_pmos w=16u l=0.4u ng=1
xntc3 g1_3 t1y_3 vout 0 sg13_hv_nmos w=8u l=0.45u ng=1
xptd3 t2x_3 t2_3 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xntd3 t2x_3 t2_3 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpte3 g2_3 t2x_3 vin vin sg13_hv_pmos w=6u l=0.4u ng=1
xnte3 g2_3 t2x_3 vout 0 sg13_hv_nmos w=3u l=0.45u ng=1
xpba3 b1x_3 b1_3 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnba3 b1x_3 b1_3 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbb3 b1y_3 b1x_3 vout vout sg13_hv_pmos w=4u l=0.4u ng=1
xnbb3 b1y_3 b1x_3 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xpbc3 g3_3 b1y_3 vout vout sg13_hv_pmos w=16u l=0.4u ng=1
xnbc3 g3_3 b1y_3 0 0 sg13_hv_nmos w=8u l=0.45u ng=1
xpbd3 b2x_3 b2_3 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnbd3 b2x_3 b2_3 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbe3 g4_3 b2x_3 vout vout sg13_hv_pmos w=6u l=0.4u ng=1
xnbe3 g4_3 b2x_3 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xs1_3 top_3 g1_3 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2_3 top_3 g2_3 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3_3 bot_3 g3_3 vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4_3 bot_3 g4_3 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc3 top_3 bot_3 cap_cmim w=122.0u l=122.0u
vt1_4 t1_4 vout pulse(0 1.8 3.3833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vt2_4 t2_4 vout pulse(0 1.8 6.7167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb1_4 b1_4 0 pulse(0 1.8 3.3833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb2_4 b2_4 0 pulse(0 1.8 6.7167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
xpta4 t1x_4 t1_4 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xnta4 t1x_4 t1_4 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xptb4 t1y_4 t1x_4 vin vin sg13_hv_pmos w=4u l=0.4u ng=1
xntb4 t1y_4 t1x_4 vout 0 sg13_hv_nmos w=2u l=0.45u ng=1
xptc4 g1_4 t1y_4 vin vin sg13_hv_pmos w=16u l=0.4u ng=1
xntc4 g1_4 t1y_4 vout 0 sg13_hv_nmos w=8u l=0.45u ng=1
xptd4 t2x_4 t2_4 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xntd4 t2x_4 t2_4 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpte4 g2_4 t2x_4 vin vin sg13_hv_pmos w=6u l=0.4u ng=1
xnte4 g2_4 t2x_4 vout 0 sg13_hv_nmos w=3u l=0.45u ng=1
xpba4 b1x_4 b1_4 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnba4 b1x_4 b1_4 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbb4 b1y_4 b1x_4 vout vout sg13_hv_pmos w=4u l=0.4u ng=1
xnbb4 b1y_4 b1x_4 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xpbc4 g3_4 b1y_4 vout vout sg13_hv_pmos w=16u l=0.4u ng=1
xnbc4 g3_4 b1y_4 0 0 sg13_hv_nmos w=8u l=0.45u ng=1
xpbd4 b2x_4 b2_4 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnbd4 b2x_4 b2_4 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbe4 g4_4 b2x_4 vout vout sg13_hv_pmos w=6u l=0.4u ng=1
xnbe4 g4_4 b2x_4 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xs1_4 top_4 g1_4 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2_4 top_4 g2_4 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3_4 bot_4 g3_4 vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4_4 bot_4 g4_4 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc4 top_4 bot_4 cap_cmim w=122.0u l=122.0u
vt1_5 t1_5 vout pulse(0 1.8 4.2167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vt2_5 t2_5 vout pulse(0 1.8 7.5500e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb1_5 b1_5 0 pulse(0 1.8 4.2167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb2_5 b2_5 0 pulse(0 1.8 7.5500e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
xpta5 t1x_5 t1_5 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xnta5 t1x_5 t1_5 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xptb5 t1y_5 t1x_5 vin vin sg13_hv_pmos w=4u l=0.4u ng=1
xntb5 t1y_5 t1x_5 vout 0 sg13_hv_nmos w=2u l=0.45u ng=1
xptc5 g1_5 t1y_5 vin vin sg13_hv_pmos w=16u l=0.4u ng=1
xntc5 g1_5 t1y_5 vout 0 sg13_hv_nmos w=8u l=0.45u ng=1
xptd5 t2x_5 t2_5 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xntd5 t2x_5 t2_5 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpte5 g2_5 t2x_5 vin vin sg13_hv_pmos w=6u l=0.4u ng=1
xnte5 g2_5 t2x_5 vout 0 sg13_hv_nmos w=3u l=0.45u ng=1
xpba5 b1x_5 b1_5 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnba5 b1x_5 b1_5 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbb5 b1y_5 b1x_5 vout vout sg13_hv_pmos w=4u l=0.4u ng=1
xnbb5 b1y_5 b1x_5 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xpbc5 g3_5 b1y_5 vout vout sg13_hv_pmos w=16u l=0.4u ng=1
xnbc5 g3_5 b1y_5 0 0 sg13_hv_nmos w=8u l=0.45u ng=1
xpbd5 b2x_5 b2_5 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnbd5 b2x_5 b2_5 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbe5 g4_5 b2x_5 vout vout sg13_hv_pmos w=6u l=0.4u ng=1
xnbe5 g4_5 b2x_5 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xs1_5 top_5 g1_5 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2_5 top_5 g2_5 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3_5 bot_5 g3_5 vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4_5 bot_5 g4_5 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc5 top_5 bot_5 cap_cmim w=122.0u l=122.0u
vt1_6 t1_6 vout pulse(0 1.8 5.0500e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vt2_6 t2_6 vout pulse(0 1.8 8.3833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb1_6 b1_6 0 pulse(0 1.8 5.0500e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb2_6 b2_6 0 pulse(0 1.8 8.3833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
xpta6 t1x_6 t1_6 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xnta6 t1x_6 t1_6 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xptb6 t1y_6 t1x_6 vin vin sg13_hv_pmos w=4u l=0.4u ng=1
xntb6 t1y_6 t1x_6 vout 0 sg13_hv_nmos w=2u l=0.45u ng=1
xptc6 g1_6 t1y_6 vin vin sg13_hv_pmos w=16u l=0.4u ng=1
xntc6 g1_6 t1y_6 vout 0 sg13_hv_nmos w=8u l=0.45u ng=1
xptd6 t2x_6 t2_6 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xntd6 t2x_6 t2_6 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpte6 g2_6 t2x_6 vin vin sg13_hv_pmos w=6u l=0.4u ng=1
xnte6 g2_6 t2x_6 vout 0 sg13_hv_nmos w=3u l=0.45u ng=1
xpba6 b1x_6 b1_6 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnba6 b1x_6 b1_6 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbb6 b1y_6 b1x_6 vout vout sg13_hv_pmos w=4u l=0.4u ng=1
xnbb6 b1y_6 b1x_6 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xpbc6 g3_6 b1y_6 vout vout sg13_hv_pmos w=16u l=0.4u ng=1
xnbc6 g3_6 b1y_6 0 0 sg13_hv_nmos w=8u l=0.45u ng=1
xpbd6 b2x_6 b2_6 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnbd6 b2x_6 b2_6 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbe6 g4_6 b2x_6 vout vout sg13_hv_pmos w=6u l=0.4u ng=1
xnbe6 g4_6 b2x_6 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xs1_6 top_6 g1_6 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2_6 top_6 g2_6 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3_6 bot_6 g3_6 vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4_6 bot_6 g4_6 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc6 top_6 bot_6 cap_cmim w=122.0u l=122.0u
vt1_7 t1_7 vout pulse(0 1.8 5.8833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vt2_7 t2_7 vout pulse(0 1.8 9.2167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb1_7 b1_7 0 pulse(0 1.8 5.8833e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
vb2_7 b2_7 0 pulse(0 1.8 9.2167e-08 3e-10 3e-10 3.2033e-08 6.6667e-08)
xpta7 t1x_7 t1_7 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xnta7 t1x_7 t1_7 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xptb7 t1y_7 t1x_7 vin vin sg13_hv_pmos w=4u l=0.4u ng=1
xntb7 t1y_7 t1x_7 vout 0 sg13_hv_nmos w=2u l=0.45u ng=1
xptc7 g1_7 t1y_7 vin vin sg13_hv_pmos w=16u l=0.4u ng=1
xntc7 g1_7 t1y_7 vout 0 sg13_hv_nmos w=8u l=0.45u ng=1
xptd7 t2x_7 t2_7 vin vin sg13_hv_pmos w=1.0u l=0.4u ng=1
xntd7 t2x_7 t2_7 vout 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpte7 g2_7 t2x_7 vin vin sg13_hv_pmos w=6u l=0.4u ng=1
xnte7 g2_7 t2x_7 vout 0 sg13_hv_nmos w=3u l=0.45u ng=1
xpba7 b1x_7 b1_7 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnba7 b1x_7 b1_7 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbb7 b1y_7 b1x_7 vout vout sg13_hv_pmos w=4u l=0.4u ng=1
xnbb7 b1y_7 b1x_7 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xpbc7 g3_7 b1y_7 vout vout sg13_hv_pmos w=16u l=0.4u ng=1
xnbc7 g3_7 b1y_7 0 0 sg13_hv_nmos w=8u l=0.45u ng=1
xpbd7 b2x_7 b2_7 vout vout sg13_hv_pmos w=1.0u l=0.4u ng=1
xnbd7 b2x_7 b2_7 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xpbe7 g4_7 b2x_7 vout vout sg13_hv_pmos w=6u l=0.4u ng=1
xnbe7 g4_7 b2x_7 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
xs1_7 top_7 g1_7 vin vin sg13_hv_pmos w=60u l=0.4u ng=12
xs2_7 top_7 g2_7 vout 0 sg13_hv_nmos w=30u l=0.45u ng=6
xs3_7 bot_7 g3_7 vout vout sg13_hv_pmos w=60u l=0.4u ng=12
xs4_7 bot_7 g4_7 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xc7 top_7 bot_7 cap_cmim w=122.0u l=122.0u
.ic v(vout)=0 v(top_0)=0 v(bot_0)=0 v(top_1)=0 v(bot_1)=0 v(top_2)=0 v(bot_2)=0 v(top_3)=0 v(bot_3)=0 v(top_4)=0 v(bot_4)=0 v(top_5)=0 v(bot_5)=0 v(top_6)=0 v(bot_6)=0 v(top_7)=0 v(bot_7)=0
.control
set num_threads=1
tran 20p 1.0000e-06 0 100p
let stop_level = 0.425 * 3.6
let predicted_low = 0.9 * 0.475 * 3.6
meas tran t_stop when v(vout)=stop_level rise=1
meas tran vout_peak max v(vout) from=0 to=2.0000e-07
meas tran vout_end avg v(vout) from=8.6667e-07 to=1.0000e-06
meas tran vout_low min v(vout) from=2.0000e-07 to=1.0000e-06
meas tran last_rise_predicted when v(vout)=predicted_low rise=last
meas tran last_fall_predicted when v(vout)=predicted_low fall=last
.endc
.end
