.subckt cc_cmim_unit TOP BOT
XC1 TOP BOT cap_cmim w=73u l=73u
.ends cc_cmim_unit
.subckt cc_cmim_array TOP BOT VSS
XU0_0 TOP BOT cc_cmim_unit
XU0_1 TOP BOT cc_cmim_unit
XU1_0 TOP BOT cc_cmim_unit
XU1_1 TOP BOT cc_cmim_unit
XDleft VSS VSS cap_cmim w=10u l=172u
XDright VSS VSS cap_cmim w=10u l=172u
XDbottom VSS VSS cap_cmim w=148u l=10u
XDtop VSS VSS cap_cmim w=148u l=10u
.ends cc_cmim_array
