* Ideal 7.361 pF in place of the extracted unit cell
.subckt cc_cmim_unit TOP BOT
C1 TOP BOT 7.361p
.ends cc_cmim_unit
