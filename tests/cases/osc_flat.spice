* stand-in for kick_ring: a dead ring whose clock sits at mid-rail with no motion
.subckt kick_ring vin vss ck ckb
RCK vin ck 1meg
RCK2 ck vss 1meg
RCKB vin ckb 1meg
RCKB2 ckb vss 1meg
.ends kick_ring
