.subckt cc_level_shifter IN FORCE OUT VIN VTF VBN VBP VDDL VSS
XMNI INB IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMN1 N1 IN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=8
XMN2 N2 INB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=8
XMC1 D1 VBN N1 VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMC2 D2 VBN N2 VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMWN W A1 VTF VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMXN X W VTF VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMYN Y A2 VTF VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMZN Z Y VTF VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMON K W VTF VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMK A2 FORCE VTF VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMFN OUT K VTF VSS sg13_hv_nmos w=14u l=0.45u ng=4
XMOF OUT FORCE VTF VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPI INB IN VDDL VDDL sg13_hv_pmos w=24u l=0.4u ng=2
XMQ1 D1 VBP A1 A1 sg13_hv_pmos w=8u l=0.4u ng=2
XMQ2 D2 VBP A2 A2 sg13_hv_pmos w=8u l=0.4u ng=2
XMP1 A1 A2 VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XMP2 A2 A1 VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XMB1 S1 A2 VIN VIN sg13_hv_pmos w=14u l=0.4u ng=2
XMS1 A1 X S1 VIN sg13_hv_pmos w=20u l=0.4u ng=4
XMB2 S2 A1 VIN VIN sg13_hv_pmos w=14u l=0.4u ng=2
XMS2 A2 Z S2 VIN sg13_hv_pmos w=20u l=0.4u ng=4
XMWP W A1 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMXP X W VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMYP Y A2 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMZP Z Y VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMOU K A2 VIN VIN sg13_hv_pmos w=10u l=0.4u ng=2
XMOD VTF A1 K VIN sg13_hv_pmos w=12u l=0.4u ng=4
XMFG P FORCE VIN VIN sg13_hv_pmos w=20u l=0.4u ng=5
XMFP OUT K P VIN sg13_hv_pmos w=20u l=0.4u ng=5
.ends cc_level_shifter
