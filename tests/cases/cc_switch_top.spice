.subckt cc_switch_top VIN TOP VOUT G1 G2 VSS
XS1 TOP G1 VIN VIN sg13_hv_pmos w=60u l=0.4u ng=12
XS2 TOP G2 VOUT VSS sg13_hv_nmos w=30u l=0.45u ng=12
.ends cc_switch_top
