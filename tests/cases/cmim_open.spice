* TOP and BOT with nothing between them
.subckt cc_cmim_unit TOP BOT
.ends cc_cmim_unit
