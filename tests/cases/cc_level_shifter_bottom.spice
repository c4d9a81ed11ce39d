.subckt cc_level_shifter_bottom IN OUT VOUT VDDL VSS
XMPI INB IN VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNI INB IN VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMN1 A1 IN VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
XMN2 A2 INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMNB B A2 VSS VSS sg13_hv_nmos w=1.8u l=0.45u ng=2
XMNO OUT B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2
XML1 A1 IN C1 VOUT sg13_hv_pmos w=0.4u l=0.4u ng=1
XMP1 C1 A2 VOUT VOUT sg13_hv_pmos w=0.4u l=0.4u ng=1
XMP2 C2 A1 VOUT VOUT sg13_hv_pmos w=2.5u l=0.4u ng=2
XML2 A2 INB C2 VOUT sg13_hv_pmos w=3u l=0.4u ng=2
XMPB B A2 VOUT VOUT sg13_hv_pmos w=1.5u l=0.4u ng=1
XMPO OUT B VOUT VOUT sg13_hv_pmos w=6u l=0.4u ng=2
.ends cc_level_shifter_bottom
