* stand-in for kick_ring: a dead clock, ck and ckb held at vss
.subckt kick_ring vin vss ck ckb
VCK ck vss 0
VCKB ckb vss 0
.ends kick_ring
