.subckt cc_vbn_bias VIN VBN VSS
XMCN1 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN2 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN3 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN4 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
XMCN5 VSS VBN VSS VSS sg13_hv_nmos w=10u l=6u ng=4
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
XMM1 M1 VBM VBN VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM2 M2 VBM M1 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM3 M3 VBM M2 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM4 M4 VBM M3 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM5 M5 VBM M4 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM6 M6 VBM M5 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM7 M7 VBM M6 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM8 M8 VBM M7 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM9 M9 VBM M8 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM10 M10 VBM M9 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM11 M11 VBM M10 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMM12 VBM VBM M11 VBN sg13_hv_pmos w=0.355u l=20u ng=1
XMU1 U1 VBN VIN VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU2 U2 VBN U1 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU3 U3 VBN U2 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU4 U4 VBN U3 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU5 U5 VBN U4 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU6 U6 VBN U5 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU7 U7 VBN U6 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU8 U8 VBN U7 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU9 U9 VBN U8 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU10 U10 VBN U9 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU11 U11 VBN U10 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMU12 VBN VBN U11 VIN sg13_hv_pmos w=0.355u l=20u ng=1
XMCP1 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP2 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP3 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP4 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP5 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP6 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP7 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP8 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP9 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP10 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP11 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP12 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP13 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
XMCP14 VIN VBN VIN VIN sg13_hv_pmos w=10u l=6u ng=4
.ends cc_vbn_bias
