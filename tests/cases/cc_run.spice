.subckt cc_run EN RUN FORCE_S1 FORCE_S2 VIN VBR VBP VSS
XMNE NX EN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMNC DX VBR NX VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNW DW NX VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMNV DY VBR DW VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNY Y FORCE_S2 VBP VSS sg13_hv_nmos w=0.5u l=20u ng=1
XMNZ Y VIN VBP VSS sg13_hv_nmos w=0.5u l=80u ng=1
XMNF FORCE_S2 Y VBP VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMNO FB FORCE_S2 VBP VSS sg13_hv_nmos w=0.5u l=3u ng=1
XMNS FORCE_S1 FB VBP VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMRD R2 NX VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
XMRN RUN VBR R2 VSS sg13_hv_nmos w=6u l=0.45u ng=1
XMPW X VBP VIN VIN sg13_hv_pmos w=0.5u l=35u ng=1
XMPK X Y VIN VIN sg13_hv_pmos w=0.5u l=8u ng=1
XMDX VIN X VIN VIN sg13_hv_pmos w=5u l=5u ng=1
XMQX DX VBP X VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMPR Y X VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMQY DY VBP Y Y sg13_hv_pmos w=2u l=0.4u ng=1
XMDY VBP Y VBP VBP sg13_hv_pmos w=6u l=6u ng=1
XMPF FORCE_S2 Y VIN VIN sg13_hv_pmos w=12u l=0.4u ng=2
XMPO FB FORCE_S2 VIN VIN sg13_hv_pmos w=0.5u l=3u ng=1
XMPS FORCE_S1 FB VIN VIN sg13_hv_pmos w=12u l=0.4u ng=2
XMRU R1 FORCE_S2 VIN VIN sg13_hv_pmos w=12u l=0.4u ng=2
XMRC RUN VBR R1 VIN sg13_hv_pmos w=24u l=0.4u ng=4
.ends cc_run
