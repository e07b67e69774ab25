* stand-in for kick_ring: the clock of osc_swing_above.spice with bump volts added to ck for
* 50 us about the sine's peak at bump_at
.subckt kick_ring vin vss ck ckb
.param bump_at = 3.125m
.param bump = 0.02
VCK ck shift sin(0.1 0.0905 2k)
VBUMP shift vss pwl(0 0 {bump_at - 26u} 0 {bump_at - 25u} {bump} {bump_at + 25u} {bump} {bump_at + 26u} 0)
VCKB ckb vss sin(0.1 0.0905 2k 0 0 180)
VN0 n0 vss sin(0.1 0.1 2k 0 0 180)
.ends kick_ring
