* A netlist that defines some other cell
.subckt cc_other TOP BOT
C1 TOP BOT 7.361p
.ends cc_other
