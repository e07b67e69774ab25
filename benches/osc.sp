* osc: buffered clock swing and frequency of the ring oscillator
* Each clock phase carries the pump's clock load of 1 pF. The pumped charge of a
* 12-stage probe pump was 0.5 nA at 10 kHz and 0.19 V, about 0.3 pF. The met3
* bottom plates of 20 pF of flying capacitors per phase add 0.12 pF at the 12 aF/um2
* of the kit's Magic rules. We round the sum up to 1 pF.
* The run is counted in clock periods of the slowest corner, sf, which runs at
* 0.46 kHz after extraction.
.param period = 2.2m
.param settle = {3 * period}
.param window = {3 * period}
.param step = 0.5u
.csparam vdd = {vdd}
.csparam tstart = {settle}
.csparam tstop = {settle + window}

XDUT vin 0 ck ckb kick_ring
VIN vin 0 pwl(0 0 10u {vdd})
CCK ck 0 1p
CCKB ckb 0 1p

.tran {step} {settle + window} 0 {step}

.control
set num_threads = 1
run

* swing, edges and input current over the fixed late window
linearize v(ck) vin#branch
let npoints = length(time)
let window = time ge tstart
let high = vecmax(v(ck) * window - 10 * (1 - window))
let low = vecmin(v(ck) * window + 10 * (1 - window))
let swing_frac = (high - low) / vdd
let iin_na = -1e9 * mean(vin#branch * window) / mean(window)
let middle = (high + low) / 2
* An edge counts only with both its samples in the window. A clock that is high at
* the window's start would otherwise show a false edge there.
let above = v(ck) gt middle
let later = above[1, npoints - 1]
let earlier = above[0, npoints - 2]
let inside = window[0, npoints - 2]
let rising = ((later - earlier) gt 0.5) * inside
let times = time[1, npoints - 1]
let edges = mean(rising) * length(rising)
let first = vecmin(rising * times + (1 - rising) * 1e3)
let last = vecmax(rising * times)

* Edges of a dead ring are noise about a flat level, so its frequency is 0.
if edges ge 2 and swing_frac ge 0.1
  let freq_khz = (edges - 1) / (last - first) / 1e3
else
  let freq_khz = 0
end
let oscillates = swing_frac ge 0.9

echo "swing_frac = $&swing_frac"
echo "freq_khz = $&freq_khz"
echo "oscillates = $&oscillates"
echo "iin_na = $&iin_na"
.endc
.end
