* osc: buffered clock swing and frequency of the ring oscillator under the pump
* The clock phases drive a copy of kick_pump with the hold capacitor and the 10 pF gate of
* the start-up switch on VCP, which starts from 0 V. Each flying capacitor passes the pumped
* charge on, so the buffer sources that charge through its pull-up while its phase is high
* and sinks it through its pull-down while its phase is low. The input current includes what
* the pump draws from VIN through its first stage.
* vdd has no default here. ngspice keeps the last definition of a parameter, so a default
* would override the vdd that the caller puts in front of the deck.
*
* The window lies early in the pump's charging, where the pump draws the most charge and the
* clock sags the most. The run is counted in periods of the slowest corner, sf, whose clock
* under the pump is 0.46 kHz after extraction. One period lets the ring start, and the two
* after it are read, so that sf shows two rising edges in the window.
* The time step follows the corner's own clock. A probe run measures the period of ring node
* n0 up to its third rising edge, and the main run takes a step of that period over points.
* n0 is probed rather than ck, because under the pump ck can sag so far that it never crosses
* half of VIN. Where the probe finds no period, the main run steps at 1/440 of the sf period.
* The probe takes 4400 points in the sf period, 0.5 us at 200 mV. A probe of 1/440 of the
* period, 5 us, stopped SG13G2's ring with Timestep too small.
*
* The lengths and steps follow VIN by the ring's period against VIN relative to 200 mV, taken
* between a subthreshold slope of 36 mV and the milder 60 mV that the ring shows above 200 mV.
* The run takes the slower of the two and the steps the faster.
.param period = 2.2m
.param settle_periods = 1
.param window_periods = 2
.param probe_points = 4400
.param points = 100
.param steep = {(vdd / 0.2) * exp((0.2 - vdd) / 0.036)}
.param mild = {(vdd / 0.2) * exp((0.2 - vdd) / 0.060)}
.param settle = {settle_periods * period * max(steep, mild)}
.param window = {window_periods * period * max(steep, mild)}
.param probe_step = {period / probe_points * min(steep, mild)}
.param fallback_step = {period / 440 * min(steep, mild)}
* SKY130's hold capacitor, hold_pf in the [pump] table of its design file
.param hold = 2p
.param gate = 10p
.csparam vdd = {vdd}
.csparam tstart = {settle}
.csparam tstop = {settle + window}
.csparam probe_step = {probe_step}
.csparam fallback_step = {fallback_step}
.csparam points = {points}

XDUT vin 0 ck ckb kick_ring
XPUMP vin 0 ck ckb vcp kick_pump
* VIN steps from 0 V, so the operating point holds every node, VCP too, at 0 V.
VIN vin 0 pwl(0 0 10u {vdd})
* The hold capacitor belongs to kick_startup, which is not built yet, so it sits here.
CVCP vcp 0 {hold + gate}

* The pump's net current into VCP near the trip at sf is below a nanoampere, so the
* absolute current tolerance stays at ngspice's 1 pA.
.option abstol = 1e-12

.control
set num_threads = 1

* Every vector that outlives a run is made here, in the constant plot. A run that stops
* at its first point and then resumes starts a new plot, which drops the vectors made
* in the plot before.
let level = vdd / 2
let counted = 0
let clock = 0
let main_step = fallback_step
let aborted = 0
let tries = 0

* A run that cannot start or a probe loop past its count ends the bench with no figures.
* Each pass of the loop counts one edge or ends it, so the count leaves one pass to spare.
if vdd le 0
  echo "VIN is $&vdd V, so nothing runs"
  let aborted = 1
end

* probe run up to the third rising edge of n0
if aborted eq 0
  stop when v(xdut.n0) < $&level
  tran $&probe_step $&tstop
end
while counted lt 3 and aborted eq 0
  let tries = tries + 1
  if tries gt 4
    let aborted = 1
    break
  end
  if vecmax(time) ge tstop * 0.999
    break
  end
  delete all
  stop when v(xdut.n0) > $&level
  resume
  if vecmax(time) ge tstop * 0.999
    break
  end
  let counted = counted + 1
  delete all
  stop when v(xdut.n0) < $&level
  resume
end
delete all
if counted ge 3
  meas tran probe_first when v(xdut.n0)=$&level rise=1
  meas tran probe_third when v(xdut.n0)=$&level rise=3
  let clock = (probe_third - probe_first) / 2
  let main_step = clock / points
end

* main run over the whole length
if aborted eq 0
  tran $&main_step $&tstop

  * levels and input current over the late window, on the simulator's own points
  meas tran high max v(ck) from=$&tstart to=$&tstop
  meas tran low min v(ck) from=$&tstart to=$&tstop
  meas tran supplied avg i(vin) from=$&tstart to=$&tstop
  let swing_frac = (high - low) / vdd
  let iin_na = -1e9 * supplied

  * rising crossings of the swing's middle between neighbouring points inside the window
  let middle = (high + low) / 2
  let npoints = length(time)
  let before = v(ck)[0, npoints - 2]
  let after = v(ck)[1, npoints - 1]
  let starts = time[0, npoints - 2]
  let ends = time[1, npoints - 1]
  let rising = (before lt middle) * (after ge middle) * (starts ge tstart)
  let rise = rising * (after - before) + (1 - rising)
  let crossing = starts + rising * (middle - before) / rise * (ends - starts)
  let edges = mean(rising) * length(rising)
  let first = vecmin(rising * crossing + (1 - rising) * 1e3)
  let last = vecmax(rising * crossing)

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
end
.endc
.end
