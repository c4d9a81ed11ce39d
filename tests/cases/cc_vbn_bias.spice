.subckt cc_vbn_bias VIN VBN VBR VSS
XMCN1 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN2 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN3 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN4 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN5 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN6 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN7 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMRN1 VSS VBR VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMRN2 VSS VBR VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMRN3 VSS VBR VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMRN4 VSS VBR VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMRN5 VSS VBR VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XML1 L1 VSS VBM VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML2 L2 VSS L1 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML3 L3 VSS L2 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML4 L4 VSS L3 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML5 L5 VSS L4 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML6 L6 VSS L5 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML7 L7 VSS L6 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML8 L8 VSS L7 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML9 L9 VSS L8 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML10 L10 VSS L9 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML11 L11 VSS L10 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XML12 VSS VSS L11 VBM sg13_hv_pmos w=0.355u l=20u ng=1
XMM1 M1 VBM VBR VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM2 M2 VBM M1 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM3 M3 VBM M2 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM4 M4 VBM M3 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM5 M5 VBM M4 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM6 M6 VBM M5 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM7 M7 VBM M6 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM8 M8 VBM M7 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM9 M9 VBM M8 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM10 M10 VBM M9 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM11 M11 VBM M10 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMM12 VBM VBM M11 VBR sg13_hv_pmos w=0.355u l=20u ng=1
XMU1 U1 VBR VIN VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU2 U2 VBR U1 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU3 U3 VBR U2 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU4 U4 VBR U3 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU5 U5 VBR U4 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU6 U6 VBR U5 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU7 U7 VBR U6 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU8 U8 VBR U7 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU9 U9 VBR U8 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU10 U10 VBR U9 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU11 U11 VBR U10 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU12 VBR VBR U11 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMG1 G1 VSS VBN VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG2 G2 VSS G1 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG3 G3 VSS G2 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG4 G4 VSS G3 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG5 G5 VSS G4 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG6 G6 VSS G5 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG7 G7 VSS G6 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG8 G8 VSS G7 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG9 G9 VSS G8 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG10 G10 VSS G9 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG11 G11 VSS G10 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG12 G12 VSS G11 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG13 G13 VSS G12 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG14 G14 VSS G13 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG15 G15 VSS G14 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG16 G16 VSS G15 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG17 G17 VSS G16 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMG18 VSS VSS G17 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMH1 H1 VBN VIN VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH2 H2 VBN H1 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH3 H3 VBN H2 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH4 H4 VBN H3 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH5 H5 VBN H4 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH6 H6 VBN H5 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH7 H7 VBN H6 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH8 H8 VBN H7 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH9 H9 VBN H8 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH10 H10 VBN H9 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH11 H11 VBN H10 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH12 H12 VBN H11 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH13 H13 VBN H12 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH14 H14 VBN H13 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH15 H15 VBN H14 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH16 H16 VBN H15 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH17 H17 VBN H16 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMH18 VBN VBN H17 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMCP1 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP2 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP3 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP4 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP5 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP6 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP7 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP1 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP2 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP3 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP4 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP5 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP6 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP7 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP8 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP9 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMRP10 VIN VBR VIN VIN sg13_hv_pmos w=10u l=6u ng=4
.ends cc_vbn_bias
