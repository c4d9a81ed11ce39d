.subckt cc_switch_bottom VOUT BOT VSS G3 G4
XS3 BOT G3 VOUT VOUT sg13_hv_pmos w=60u l=0.4u ng=12
XS4 BOT G4 VSS VSS sg13_hv_nmos w=30u l=0.45u ng=12
.ends cc_switch_bottom
