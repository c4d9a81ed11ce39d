.subckt cc_level_shifter_safe_high IN FORCE OUT VIN VTF VBN VBP VDDL VSS
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1 N1 IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMN2 N2 INB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMC1 D1 VBN N1 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMC2 D2 VBN N2 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMYN Y A2 VTF VSS sg13_hv_nmos w=3u l=0.45u ng=2
XMFN FB FORCE VTF VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XMON OUT Y M VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMOF M FB VTF VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.25u ng=1
XMQ1 D1 VBP A1 A1 sg13_hv_pmos w=6u l=0.4u ng=2
XMQ2 D2 VBP A2 A2 sg13_hv_pmos w=6u l=0.4u ng=2
XMP1 A1 A2 VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
XMP2 A2 A1 VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
XMYP Y A2 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMFP FB FORCE VIN VIN sg13_hv_pmos w=0.4u l=0.4u ng=1
XMOP OUT Y VIN VIN sg13_hv_pmos w=8u l=0.4u ng=4
XMOG OUT FB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=2
.ends cc_level_shifter_safe_high
