.subckt cc_nonoverlap PHASE EN T1 T2 B1 B2 VDDL VSS
XMNPB PB PHASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNME MX EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNMP MB PB MX VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNMM MB M MX VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNM M MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQE QX EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQM QZ M QX VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQP QB PHASE QZ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQQ QB Q QZ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQB QW PB QX VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQH QB Q QW VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQ Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNGTA AT PHASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNGTB AT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNTA ATB AT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNGBA GB_M PHASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNGBB ABB Q GB_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNBA AB ABB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPPB PB PHASE VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPME MB EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPMP MY PB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPMM MB M MY VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPM M MB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPQE QB EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPQM QU M VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPQP QV PHASE VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPQQ QU Q QV VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPQB QB PB QU VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPQH QB Q QU VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPQ Q QB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPGTA GT_M PHASE VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPGTB AT QB GT_M VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPTA ATB AT VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPGBA ABB PHASE VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPGBB ABB Q VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPBA AB ABB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMNT1I T1I ATB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT1NA T1N T1I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT1NB T1N T2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT1F T1F T1N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNT1O T1 T1F VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4
XMNT1D0 T1D0 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XMNT1D1 T1D T1D0 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XMNT2I T2I AT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2NA T2N T2I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2NB T2N T1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNT2F T2F T2N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNT2O T2 T2F VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4
XMNT2D0 T2D0 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XMNT2D1 T2D T2D0 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XMPT1I T1I ATB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPT1NA T1N_M T1I VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPT1NB T1N T2D T1N_M VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPT1F T1F T1N VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
XMPT1O T1 T1F VDDL VDDL sg13_lv_pmos w=12u l=0.13u ng=6
XMPT1D0 T1D0 T1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.7u ng=1
XMPT1D1 T1D T1D0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.7u ng=1
XMPT2I T2I AT VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPT2NA T2N_M T2I VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPT2NB T2N T1D T2N_M VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPT2F T2F T2N VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
XMPT2O T2 T2F VDDL VDDL sg13_lv_pmos w=12u l=0.13u ng=6
XMPT2D0 T2D0 T2 VDDL VDDL sg13_lv_pmos w=0.5u l=0.7u ng=1
XMPT2D1 T2D T2D0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.7u ng=1
XMNB1I B1I AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB1NA B1N B1I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB1NB B1N B2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB1F B1F B1N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNB1O B1 B1F VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMNB1D0 B1D0 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XMNB1D1 B1D B1D0 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XMNB2I B2I ABB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB2NA B2N B2I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB2NB B2N B1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB2F B2F B2N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNB2O B2 B2F VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMNB2D0 B2D0 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XMNB2D1 B2D B2D0 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XMPB1I B1I AB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPB1NA B1N_M B1I VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPB1NB B1N B2D B1N_M VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPB1F B1F B1N VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
XMPB1O B1 B1F VDDL VDDL sg13_lv_pmos w=1.4u l=0.13u ng=1
XMPB1D0 B1D0 B1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.7u ng=1
XMPB1D1 B1D B1D0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.7u ng=1
XMPB2I B2I ABB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPB2NA B2N_M B2I VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPB2NB B2N B1D B2N_M VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMPB2F B2F B2N VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
XMPB2O B2 B2F VDDL VDDL sg13_lv_pmos w=1.4u l=0.13u ng=1
XMPB2D0 B2D0 B2 VDDL VDDL sg13_lv_pmos w=0.5u l=0.7u ng=1
XMPB2D1 B2D B2D0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.7u ng=1
.ends cc_nonoverlap
