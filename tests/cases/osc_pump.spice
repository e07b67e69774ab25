* stand-in for kick_pump: 5 pF from each clock phase to vcp, which leaks to vss through 1 Gohm
.subckt kick_pump vin vss ck ckb vcp
CCK ck vcp 5p
CCKB ckb vcp 5p
RLEAK vcp vss 1g
.ends kick_pump
