* kick_pump of tests/cases/pump_complementary.toml on ideal clocks, for tests/test_switched.py.
* We ran it with ngspice 45 in batch on SKY130 at fs, after the fs section of the kit's combined
* library and the rendered kick_pump; it printed t52 = 3.151046 ms, t45 = 2.470637 ms
* and vend = 0.7403792 V.
XP vin 0 ck ckb vcp kick_pump
VIN vin 0 pwl(0 0 10u 0.2)
VCK ck 0 pulse(0 0.19 5.08736e-05 1.02775e-06 1.02775e-06 5.03597e-05 0.000102775)
VCKB ckb 0 pulse(0.19 0 5.08736e-05 1.02775e-06 1.02775e-06 5.03597e-05 0.000102775)
CL vcp 0 12p
.option abstol=1e-12
.control
set num_threads=1
tran 5.13875e-07 20m
meas tran t52 when v(vcp)=0.52
meas tran t45 when v(vcp)=0.45
meas tran vend find v(vcp) at=19.9m
.endc
.end
