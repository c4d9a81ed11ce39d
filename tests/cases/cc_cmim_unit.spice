.subckt cc_cmim_unit TOP BOT
XC1 TOP BOT cap_cmim w=73u l=73u
.ends cc_cmim_unit
