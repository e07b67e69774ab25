* stand-in for kick_ring: ck and ckb from ideal sines about 0.1 V with amplitudes of their own,
* and ring node n0 in antiphase to ck from rail to rail
.subckt kick_ring vin vss ck ckb
.param ck_amplitude = 0.0905
.param ckb_amplitude = 0.0905
VCK ck vss sin(0.1 {ck_amplitude} 2k)
VCKB ckb vss sin(0.1 {ckb_amplitude} 2k 0 0 180)
VN0 n0 vss sin(0.1 0.1 2k 0 0 180)
.ends kick_ring
