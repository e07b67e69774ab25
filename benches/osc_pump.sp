* osc_pump: buffered clock swing and frequency of the ring oscillator under the pump
* This is the osc bench with the pump as its load. signoff does not run it yet, because with
* it the spec check does not fit CI's time on two cores. The clock phases drive a copy of
* kick_pump with the hold capacitor and the 10 pF gate of the start-up switch on VCP. Each
* flying capacitor passes the pumped charge on, and the buffer sources that charge through
* its pull-up while its phase is high, so the pump loads the clock far more than its
* capacitance alone. The input current includes what the pump
* draws from VIN through its first transfer element.
* vdd has no default here. ngspice keeps the last definition of a parameter, so a default
* would override the vdd that the caller puts in front of the deck.
* The run is counted in clock periods of the slowest corner, sf, which runs at 0.46 kHz
* after extraction.
.param period = 2.2m
.param settle = {3 * period}
.param window = {3 * period}
.param step = 0.5u
* SKY130's hold capacitor, hold_pf in the [pump] table of its design file
.param hold = 5p
.param gate = 10p
.csparam vdd = {vdd}
.csparam tstart = {settle}
.csparam tstop = {settle + window}

XDUT vin 0 ck ckb kick_ring
XPUMP vin 0 ck ckb vcp kick_pump
* VIN steps from 0 V, so the operating point holds every node, VCP too, at 0 V.
VIN vin 0 pwl(0 0 10u {vdd})
* The hold capacitor belongs to kick_startup, which is not built yet, so it sits here.
CVCP vcp 0 {hold + gate}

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
