* stand-in for kick_ring: a clock that holds at 0.45 of VIN and steps up by a share of
* VIN at 12 ms, with no other edge, so a window that holds the step reads that share as
* its swing and a later window reads no swing
.subckt kick_ring vin vss ck ckb
.param share = 0.098
BCK ck vss v = v(vin, vss) * (0.45 + {share} * u(time - 12m))
BCKB ckb vss v = v(vin, vss) * (0.55 - {share} * u(time - 12m))
.ends kick_ring
