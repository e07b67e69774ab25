* stand-in for kick_pump: VCP rises through 0.25 V at 0.8333 ms, falls back to 0.1 V and
* rises through 0.25 V again at 2.6 ms
.subckt kick_pump vin vss ck ckb vcp
VOUT vcp vss pwl(0 0 1m 0.3 1.5m 0.1 3m 0.4)
.ends kick_pump
