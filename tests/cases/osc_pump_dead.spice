* stand-in for kick_pump: a dead pump with vcp shorted to vss, so VCP never rises
.subckt kick_pump vin vss ck ckb vcp
CCK ck vcp 5p
CCKB ckb vcp 5p
RSHORT vcp vss 1
.ends kick_pump
