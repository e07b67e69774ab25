* pump: VCP charging with the oscillator running
* vdd has no default here. ngspice keeps the last definition of a parameter, so a default
* would override the vdd that signoff puts in front of the deck.
* The run is counted in clock periods of the slowest corner, sf, where the committed
* SKY130 ring runs at 0.547 kHz (Ring sweep on SKY130, from make sweep), about 1.8 ms.
.param period = 1.8m
.param periods = 11
* late window of the clock count
.param window = {3 * period}
* The clock is read over the late window unless the caller places it elsewhere.
.param levels_start = {period * periods - window}
.param levels_stop = {period * periods}
.param trip = 0.5
.param hold = 5p
.param gate = 10p
* The maximum step of 1 us gives 30 samples per period at 33 kHz, above the 20 kHz that the
* committed ring runs at ff, the fastest corner.
.param step = 1u
.csparam vdd = {vdd}
.csparam trip = {trip}
.csparam period = {period}
.csparam tstop = {period * periods}
.csparam tstart = {levels_start}
.csparam tend = {levels_stop}

XRING vin 0 ck ckb kick_ring
XPUMP vin 0 ck ckb vcp kick_pump
VIN vin 0 pwl(0 0 10u {vdd})
* The hold capacitor belongs to kick_startup, which is not built yet, so it sits here.
CVCP vcp 0 {hold + gate}

.tran {step} {period * periods} 0 {step}

.control
set num_threads = 1
run

linearize v(ck) v(vcp)
let npoints = length(time)

* mean VCP over the last clock period
let last_period = time ge tstop - period
let vcp_v = mean(v(vcp) * last_period) / mean(last_period)

* first crossing of the trip, interpolated between samples, or the start when VCP is
* already there
let level = v(vcp)
let low_side = level[0, npoints - 2]
let high_side = level[1, npoints - 1]
let starts = time[0, npoints - 2]
let ends = time[1, npoints - 1]
let crossing = (low_side lt trip) * (high_side ge trip)
let opening = (starts le 0) * (low_side ge trip)
let hit = crossing + opening
let rise = crossing * (high_side - low_side) + (1 - crossing)
let passing = starts + crossing * (trip - low_side) / rise * (ends - starts)
let reached = vecmax(hit)
let first_hit = vecmin(hit * passing + (1 - hit) * 1e3)
let trip_ms = 1e3 * (reached * first_hit + (1 - reached) * tstop)

* clock levels and edges over the window
let window = (time ge tstart) * (time le tend)
let high = vecmax(v(ck) * window - 10 * (1 - window))
let low = vecmin(v(ck) * window + 10 * (1 - window))
let swing_frac = (high - low) / vdd
let middle = (high + low) / 2
* An edge counts only with both its samples in the window. A clock that is high at
* the window's start would otherwise show a false edge there.
let above = v(ck) gt middle
let later = above[1, npoints - 1]
let earlier = above[0, npoints - 2]
let inside = window[0, npoints - 2] * window[1, npoints - 1]
let rising = ((later - earlier) gt 0.5) * inside
let edges = mean(rising) * length(rising)
let first = vecmin(rising * ends + (1 - rising) * 1e3)
let last = vecmax(rising * ends)

* Edges of a dead clock are noise about a flat level, so its frequency is 0.
if edges ge 2 and swing_frac ge 0.1
  let freq_khz = (edges - 1) / (last - first) / 1e3
else
  let freq_khz = 0
end

echo "vcp_v = $&vcp_v"
echo "trip_ms = $&trip_ms"
echo "reached = $&reached"
echo "freq_khz = $&freq_khz"
echo "ck_high_v = $&high"
echo "ck_low_v = $&low"
.endc
.end
