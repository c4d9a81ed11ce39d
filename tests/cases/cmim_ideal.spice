* Ideal 8.005 pF in place of the extracted unit cell
.subckt cc_cmim_unit TOP BOT
C1 TOP BOT 8.005p
.ends cc_cmim_unit
