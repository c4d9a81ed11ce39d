.subckt cc_level_shifter_bottom IN OUT VOUT VDDL VSS
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1 A1 IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMN2 A2 INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMND B1 A1 VSS VSS sg13_hv_nmos w=3.4u l=0.45u ng=2
XMNB B2 A2 VSS VSS sg13_hv_nmos w=3.4u l=0.45u ng=2
XMNO OUT B2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.25u ng=1
XMP1 A1 A2 VOUT VOUT sg13_hv_pmos w=2.2u l=0.4u ng=1
XMP2 A2 A1 VOUT VOUT sg13_hv_pmos w=2.2u l=0.4u ng=1
XMPD B1 A1 VOUT VOUT sg13_hv_pmos w=3u l=0.4u ng=2
XMPB B2 A2 VOUT VOUT sg13_hv_pmos w=3u l=0.4u ng=2
XMPO OUT B2 VOUT VOUT sg13_hv_pmos w=7u l=0.4u ng=2
.ends cc_level_shifter_bottom
