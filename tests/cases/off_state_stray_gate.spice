.subckt cc_switch_top VIN TOP VOUT G1 G2 RUN VSS
X0 TOP G1 VIN VIN sg13_hv_pmos w=5u l=0.4u
X1 TOP G2 mid VSS sg13_hv_nmos w=5u l=0.45u
X2 mid mid VOUT VSS sg13_hv_nmos w=10u l=0.45u
.ends cc_switch_top
