.subckt cc_cmim_unit TOP BOT
XC1 TOP BOT cap_cmim w=70u l=70u
.ends cc_cmim_unit
