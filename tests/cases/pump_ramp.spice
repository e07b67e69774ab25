* stand-in for kick_pump: 7.5 nA per volt of VIN into vcp, so at 0.2 V VCP rises by 0.1 V per
* ms on the bench's 15 pF. VIN is 0 V at the operating point, which holds VCP at 0 V there,
* and the 1e15 ohm leak gives vcp a DC path without a visible droop.
.subckt kick_pump vin vss ck ckb vcp
GOUT vss vcp vin vss 7.5n
RLEAK vcp vss 1e15
.ends kick_pump
