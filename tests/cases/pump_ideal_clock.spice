* stand-in for kick_ring: an ideal two-phase clock of 2 kHz and 0.2 V in place of the ring
.subckt kick_ring vin vss ck ckb
VCK ck vss pulse(0 0.2 0 10u 10u 240u 500u)
VCKB ckb vss pulse(0.2 0 0 10u 10u 240u 500u)
.ends kick_ring
