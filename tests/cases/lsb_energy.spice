* a small stand-in for the bottom shifter, for the energy measurement of the ls_bottom bench
.subckt cc_level_shifter_bottom IN OUT VOUT VDDL VSS
XMNI INB IN VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPI INB IN VDDL VDDL sg13_lv_pmos w=0.7u l=0.13u ng=1
XMN1 A1 IN VSS VSS sg13_hv_nmos ad=0.2p as=0.2p w=1u l=0.45u ng=1
XMNO OUT A1 VSS VSS sg13_hv_nmos ad=0.5p as=0.5p w=2u l=0.45u ng=1
XMPO OUT A1 VOUT VOUT sg13_hv_pmos ad=1p as=1p w=4u l=0.4u ng=1
Cw0 A1 VSS 2f
Cw1 OUT VOUT 1.5f
Cw2 INB A1 0.5f
.ends
