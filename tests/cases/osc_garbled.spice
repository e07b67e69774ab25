* kick_ring cut off in the middle of a device line
.subckt kick_ring vin vss ck ckb
Xs0_pu_0 s0_m n0 vin vin sky130_fd_pr__pfet_01v8_lvt w=3.36 l=
