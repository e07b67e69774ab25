* stand-in for kick_pump: a dead pump that only leaks vcp to vss
.subckt kick_pump vin vss ck ckb vcp
RLEAK vcp vss 1g
.ends kick_pump
