* stand-in for kick_pump: 6 nA per volt of VIN into vcp, so at 0.2 V VCP rises by 0.1 V per
* ms on the bench's 12 pF and passes the 0.52 V trip at 5.2 ms
.subckt kick_pump vin vss ck ckb vcp
GOUT vss vcp vin vss 6n
RLEAK vcp vss 1e15
.ends kick_pump
