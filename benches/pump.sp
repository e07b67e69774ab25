* pump: VCP charging with the oscillator running
* vdd has no default here. ngspice keeps the last definition of a parameter, so a default
* would override the vdd that signoff puts in front of the deck.
* The run is counted in clock periods of the slowest corner, sf, where the committed
* SKY130 ring runs at 0.547 kHz (Ring sweep on SKY130, from make sweep), about 1.8 ms.
* The time step follows the corner's own clock. A probe run measures the period of ring
* node n0 up to its third rising edge, and the main run takes a step of that period over
* points. n0 is probed rather than ck, because under the pump ck can sag so far that it
* never crosses half of VIN. Where the probe finds no period, the main run steps at 1/440
* of the slowest period.
* The probe steps at 0.5 us at 200 mV, whatever period the caller sets, as the osc bench
* does. A probe of 1/440 of the period, about 4 us, stopped SG13G2's ring with Timestep too
* small. Both steps follow VIN by the ring's period against VIN relative to 200 mV for a
* subthreshold slope of 36 mV, which is the steepest that the ring shows.
.param period = 1.8m
.param periods = 11
* late window of the clock count
.param window = {3 * period}
* The clock is read over the late window unless the caller places it elsewhere.
.param levels_start = {period * periods - window}
.param levels_stop = {period * periods}
.param trip = 0.5
* a lower trip whose first crossing is printed beside the trip's
.param early = 0.45
.param hold = 5p
.param gate = 10p
.param points = 100
.param vin_scale = {min((vdd / 0.2) * exp((0.2 - vdd) / 0.036), 1)}
.param probe_step = {0.5u * vin_scale}
.param fallback_step = {period / 440 * vin_scale}
.csparam vdd = {vdd}
.csparam trip = {trip}
.csparam early = {early}
.csparam period = {period}
.csparam tstop = {period * periods}
.csparam tstart = {levels_start}
.csparam tend = {levels_stop}
.csparam probe_step = {probe_step}
.csparam fallback_step = {fallback_step}
.csparam points = {points}

XRING vin 0 ck ckb kick_ring
XPUMP vin 0 ck ckb vcp kick_pump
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
  stop when v(xring.n0) < $&level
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
  stop when v(xring.n0) > $&level
  resume
  if vecmax(time) ge tstop * 0.999
    break
  end
  let counted = counted + 1
  delete all
  stop when v(xring.n0) < $&level
  resume
end
delete all
if counted ge 3
  meas tran probe_first when v(xring.n0)=$&level rise=1
  meas tran probe_third when v(xring.n0)=$&level rise=3
  let clock = (probe_third - probe_first) / 2
  let main_step = clock / points
end

* main run over the whole length
if aborted eq 0
  tran $&main_step $&tstop
  let npoints = length(time)
  let starts = time[0, npoints - 2]
  let ends = time[1, npoints - 1]

  * Mean VCP over the last period of the probed clock, on the simulator's own points. A
  * run without a probed clock takes the slowest period, and a run shorter than that
  * takes its whole length.
  let last_start = tstop - period
  if clock gt 0
    let last_start = tstop - clock
  end
  if last_start lt 0
    let last_start = 0
  end
  meas tran vcp_v avg v(vcp) from=$&last_start to=$&tstop

  * first crossing of the trip between neighbouring points, or the start when VCP is
  * already there
  let level = v(vcp)
  let low_side = level[0, npoints - 2]
  let high_side = level[1, npoints - 1]
  let crossing = (low_side lt trip) * (high_side ge trip)
  let opening = (starts le 0) * (low_side ge trip)
  let hit = crossing + opening
  let rise = crossing * (high_side - low_side) + (1 - crossing)
  let passing = starts + crossing * (trip - low_side) / rise * (ends - starts)
  let reached = vecmax(hit)
  let first_hit = vecmin(hit * passing + (1 - hit) * 1e3)
  let trip_ms = 1e3 * (reached * first_hit + (1 - reached) * tstop)

  * the same for the lower trip
  let crossing = (low_side lt early) * (high_side ge early)
  let opening = (starts le 0) * (low_side ge early)
  let hit = crossing + opening
  let rise = crossing * (high_side - low_side) + (1 - crossing)
  let passing = starts + crossing * (early - low_side) / rise * (ends - starts)
  let early_reached = vecmax(hit)
  let first_hit = vecmin(hit * passing + (1 - hit) * 1e3)
  let early_ms = 1e3 * (early_reached * first_hit + (1 - early_reached) * tstop)

  * clock levels and edges over the window
  meas tran high max v(ck) from=$&tstart to=$&tend
  meas tran low min v(ck) from=$&tstart to=$&tend
  let swing_frac = (high - low) / vdd
  let middle = (high + low) / 2
  let before = v(ck)[0, npoints - 2]
  let after = v(ck)[1, npoints - 1]
  let rising = (before lt middle) * (after ge middle) * (starts ge tstart) * (ends le tend)
  let step_rise = rising * (after - before) + (1 - rising)
  let edge_times = starts + rising * (middle - before) / step_rise * (ends - starts)
  let edges = mean(rising) * length(rising)
  let first = vecmin(rising * edge_times + (1 - rising) * 1e3)
  let last = vecmax(rising * edge_times)

  * Edges of a dead clock are noise about a flat level, so its frequency is 0.
  if edges ge 2 and swing_frac ge 0.1
    let freq_khz = (edges - 1) / (last - first) / 1e3
  else
    let freq_khz = 0
  end

  echo "vcp_v = $&vcp_v"
  echo "trip_ms = $&trip_ms"
  echo "reached = $&reached"
  echo "early_ms = $&early_ms"
  echo "early_reached = $&early_reached"
  echo "freq_khz = $&freq_khz"
  echo "ck_high_v = $&high"
  echo "ck_low_v = $&low"
end
.endc
.end
