.subckt cc_switch_top VIN TOP VOUT G1 G2 RUN VSS
XS1 TOP G1 VIN VIN sg13_hv_pmos w=60u l=0.4u ng=12
XS2 TOP G2 MID VSS sg13_hv_nmos w=50u l=0.45u ng=10
XS2B MID RUN VOUT VSS sg13_hv_nmos w=100u l=0.45u ng=10
.ends cc_switch_top
