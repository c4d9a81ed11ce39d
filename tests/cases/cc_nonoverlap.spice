.subckt cc_nonoverlap PHASE EN T1 T2 B1 B2 VDDL VSS
XMNT1GA T1G_A PHASE VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNT1GB T1G_A QDB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNT1GC T1X T2K T1G_A VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNT1O T1 T1X VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNT2D0 T2K T2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNT1D0 T1K T1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNT2GA T2G_A PB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2GB T2G_B Q T2G_A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2GC T2X T1K T2G_B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2GH T2X T2 T2G_H VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2GL T2G_H QB T2G_L VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2GM T2G_L QDS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2O T2 T2X VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPT1GB T1G_B QDB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPT1GA T1X PHASE T1G_B VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPT1GC T1X T2K VDDL VDDL sg13_lv_pmos w=0.36u l=0.13u ng=1
XMPT1O T1 T1X VDDL VDDL sg13_lv_pmos w=0.7u l=0.13u ng=1
XMPT2D0 T2K T2 VDDL VDDL sg13_lv_pmos w=0.36u l=1.5u ng=1
XMPT1D0 T1K T1 VDDL VDDL sg13_lv_pmos w=0.36u l=1.5u ng=1
XMPT2GQ T2G_P QB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPT2GA T2X PB T2G_P VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPT2GC T2X T1K VDDL VDDL sg13_lv_pmos w=0.36u l=0.13u ng=1
XMPT2GW T2X QDS VDDL VDDL sg13_lv_pmos w=0.7u l=0.13u ng=1
XMPT2GH T2X T2 T2G_U VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPT2GL T2G_U Q T2G_V VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPT2GM T2G_V QDB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPT2O T2 T2X VDDL VDDL sg13_lv_pmos w=0.7u l=0.13u ng=1
XMNPB PB PHASE VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNME MX EN VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNMP MB PB MX VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNMM MB M MX VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNM M MB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNQE QX EN VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNQM QZ M QX VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNQP QB PHASE QZ VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNQQ QB Q QZ VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNQB QW PB QX VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNQH QB Q QW VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNQ Q QB VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMNWB QDB QD VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWS QDS QDB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPPB PB PHASE VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPME MB EN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPMP MY PB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPMM MB M MY VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPM M MB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPQE QB EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPQM QU M VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPQP QV PHASE VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPQQ QU Q QV VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPQB QB PB QU VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPQH QB Q QU VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPQ Q QB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPWB QDB QD VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPWS QDS QDB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNB1GA B1G_A PHASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB1GB B1G_B Q B1G_A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB1GC B1X B2K B1G_B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB1O B1 B1X VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNB2D0 B2K B2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNB1D0 B1K B1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNB2O B2 B2X VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNB2GC B2X B1K B2G_A VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNB2GB B2G_A QDB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNB2GA B2G_A PB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPB1GA B1X PHASE VDDL VDDL sg13_lv_pmos w=0.36u l=0.13u ng=1
XMPB1GB B1X Q VDDL VDDL sg13_lv_pmos w=0.36u l=0.13u ng=1
XMPB1GC B1X B2K VDDL VDDL sg13_lv_pmos w=0.36u l=0.13u ng=1
XMPB1O B1 B1X VDDL VDDL sg13_lv_pmos w=0.7u l=0.13u ng=1
XMPB2D0 B2K B2 VDDL VDDL sg13_lv_pmos w=0.36u l=1.5u ng=1
XMPB1D0 B1K B1 VDDL VDDL sg13_lv_pmos w=0.36u l=1.5u ng=1
XMPB2O B2 B2X VDDL VDDL sg13_lv_pmos w=0.7u l=0.13u ng=1
XMPB2GC B2X B1K VDDL VDDL sg13_lv_pmos w=0.36u l=0.13u ng=1
XMPB2GA B2X PB B2G_B VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPB2GB B2G_B QDB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNWA QD_N QB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWL QD VDDL QD_N VSS sg13_lv_nmos w=0.36u l=1.5u ng=1
XMNWC VSS QD VSS VSS sg13_lv_nmos w=3.5u l=3.5u ng=1
XMPWA QD QB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends cc_nonoverlap
