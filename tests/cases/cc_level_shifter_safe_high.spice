.subckt cc_level_shifter_safe_high IN FORCE OUT VIN VTF VBN VBP VDDL VSS
XMCU KU VBN CU VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMLU CU N3 LU VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMSU LU IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND3 N3 N2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMND2 N2 N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMNI N1 IN VSS VSS sg13_hv_nmos w=0.36u l=0.45u ng=1
XMND4 N4 N3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMSD LD N1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMLD CD N4 LD VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMCD KD VBN CD VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMKU KU VBP PU PU sg13_hv_pmos w=1.5u l=0.4u ng=1
XMWU PU VBP VIN VIN sg13_hv_pmos w=0.36u l=2.4u ng=1
XMPD3 N3 N2 VDDL VDDL sg13_hv_pmos w=0.6u l=0.4u ng=1
XMPD2 N2 N1 VDDL VDDL sg13_hv_pmos w=0.6u l=0.4u ng=1
XMPI N1 IN VDDL VDDL sg13_lv_pmos w=0.45u l=0.25u ng=1
XMPD4 N4 N3 VDDL VDDL sg13_hv_pmos w=0.6u l=0.4u ng=1
XMWD PD VBP VIN VIN sg13_hv_pmos w=0.36u l=2.4u ng=1
XMKD KD VBP PD PD sg13_hv_pmos w=1.5u l=0.4u ng=1
XMBN UB PU VTF VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMQN Q UB VTF VSS sg13_hv_nmos w=2.6u l=0.45u ng=1
XMON OUT Q VTF VSS sg13_hv_nmos w=4.4u l=0.45u ng=2
XMHN Q OUT VTF VSS sg13_hv_nmos w=0.36u l=1u ng=1
XMFN Q FORCE VTF VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMBP UB PU VIN VIN sg13_hv_pmos w=1.6u l=0.4u ng=1
XMOP OUT Q VIN VIN sg13_hv_pmos w=6u l=0.4u ng=2
XMHP Q OUT VIN VIN sg13_hv_pmos w=0.36u l=1u ng=1
XMQP Q PD VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1
.ends cc_level_shifter_safe_high
