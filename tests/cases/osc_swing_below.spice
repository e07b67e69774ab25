* stand-in for kick_ring: clock phases from ideal sines of amplitude 0.0895 V about 0.1 V,
* and ring node n0 in antiphase to ck from rail to rail
.subckt kick_ring vin vss ck ckb
VCK ck vss sin(0.1 0.0895 2k)
VCKB ckb vss sin(0.1 0.0895 2k 0 0 180)
VN0 n0 vss sin(0.1 0.1 2k 0 0 180)
.ends kick_ring
