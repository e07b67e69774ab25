* ring: buffered clock swing and frequency of the ring oscillator alone
* Each clock phase carries 1 pF, the capacitance of a light pump, so that the ring and its
* buffer can be studied and bisected apart from the pump. The osc bench loads the clock with
* a copy of the pump instead.
*
* A deck is given its VIN but not its corner, and the clock moves by a factor of 40
* between corners, so the deck finds its own time step. A probe run at a coarse step
* measures the clock period up to the third rising edge of ck. The main run then takes
* its step from that period and stops at its sixth rising edge. Edges count only once
* VIN has finished its ramp. The first three settle the ring, and the figures are read
* over the three whole periods after them.
* A ring that gives no such edges before the cap, or swings less than 0.1 of VIN, is
* read over the late half of its run with a frequency of 0.
*
* period is the clock period of the slowest corner at 200 mV, sf at 0.46 kHz after
* extraction. The cap holds four such periods more than the edges that the run counts, which
* leaves room for the start and for a ring almost twice as slow as sf. The probe takes
* 4400 points in one such period, 0.5 us at 200 mV. Coarser probes stop SG13G2's ring with
* Timestep too small at its Schmitt stages' inner nodes.
* Both follow VIN by the ring's period against VIN relative to 200 mV, taken between a
* subthreshold slope of 36 mV and the milder 60 mV that the ring shows above 200 mV.
* The cap takes the slower of the two and the probe step the faster.
.param period = 2.2m
.param probe_points = 4400
.param points = 400
.param settle_edges = 3
.param window_edges = 3
.param ramp = 10u
.param steep = {(vdd / 0.2) * exp((0.2 - vdd) / 0.036)}
.param mild = {(vdd / 0.2) * exp((0.2 - vdd) / 0.060)}
.param cap = {(settle_edges + window_edges + 4) * period * max(steep, mild)}
.param probe_step = {period / probe_points * min(steep, mild)}
.csparam vdd = {vdd}
.csparam ramp = {ramp}
.csparam cap = {cap}
.csparam probe_step = {probe_step}
.csparam points = {points}
.csparam settle_edges = {settle_edges}
.csparam window_edges = {window_edges}

XDUT vin 0 ck ckb kick_ring
VIN vin 0 pwl(0 0 {ramp} {vdd})
CCK ck 0 1p
CCKB ckb 0 1p

.control
set num_threads = 1

* Every vector that outlives a run is made here, in the constant plot, because a new run
* makes a new plot.
let level = vdd / 2
let wanted = settle_edges + window_edges
let counted = 0
let edges = 0
let clock = 0
let main_step = 0
let limit = 0
let reached = 0
let aborted = 0
let tries = 0

* A run that cannot start, a resume that does not move time on after a transient that
* ngspice gave up, and a loop past its count all end the bench with no figures. Each pass
* of a loop counts one edge or ends it, so the counts leave one pass to spare.
if vdd le 0
  echo "ring: VIN is $&vdd V, so nothing runs"
  let aborted = 1
end

* probe run up to the third rising edge of ck after the ramp of VIN
if aborted eq 0
  stop when time > $&ramp
  tran $&probe_step $&cap
end
while counted lt 3 and aborted eq 0
  let tries = tries + 1
  if tries gt 4
    let aborted = 1
    break
  end
  if vecmax(time) ge cap * 0.999
    break
  end
  delete all
  stop when v(ck) < $&level
  let reached = vecmax(time)
  resume
  if vecmax(time) le reached
    let aborted = 1
    break
  end
  if vecmax(time) ge cap * 0.999
    break
  end
  delete all
  stop when v(ck) > $&level
  let reached = vecmax(time)
  resume
  if vecmax(time) le reached
    let aborted = 1
    break
  end
  if vecmax(time) lt cap * 0.999
    let counted = counted + 1
  end
end
delete all
if counted ge 3
  meas tran probe_first when v(ck)=$&level rise=1 td=$&ramp
  meas tran probe_third when v(ck)=$&level rise=3 td=$&ramp
  let clock = (probe_third - probe_first) / 2
  let main_step = clock / points
  let limit = probe_first + 2 * wanted * clock
  if limit gt cap
    let limit = cap
  end
end

* main run at a step set by the probed period, up to the last edge of the window
if clock gt 0 and aborted eq 0
  let tries = 0
  stop when time > $&ramp
  tran $&main_step $&limit
  while edges lt wanted and aborted eq 0
    let tries = tries + 1
    if tries gt wanted + 1
      let aborted = 1
      break
    end
    if vecmax(time) ge limit * 0.999
      break
    end
    delete all
    stop when v(ck) < $&level
    let reached = vecmax(time)
    resume
    if vecmax(time) le reached
      let aborted = 1
      break
    end
    if vecmax(time) ge limit * 0.999
      break
    end
    delete all
    stop when v(ck) > $&level
    let reached = vecmax(time)
    resume
    if vecmax(time) le reached
      let aborted = 1
      break
    end
    if vecmax(time) lt limit * 0.999
      let edges = edges + 1
    end
  end
  delete all
end

if aborted eq 0
  * window of whole periods after settling, or the late half of the run
  if edges ge wanted
    let settled_edge = settle_edges
    meas tran tstart when v(ck)=$&level rise=$&settled_edge td=$&ramp
    meas tran tstop when v(ck)=$&level rise=$&wanted td=$&ramp
    let freq_khz = window_edges / (tstop - tstart) / 1e3
  else
    let tstop = vecmax(time)
    let tstart = tstop / 2
    let freq_khz = 0
  end
  meas tran high max v(ck) from=$&tstart to=$&tstop
  meas tran low min v(ck) from=$&tstart to=$&tstop
  meas tran supplied avg i(vin) from=$&tstart to=$&tstop
  let swing_frac = (high - low) / vdd
  let iin_na = -1e9 * supplied

  * Edges of a dead ring are noise about a flat level, so its frequency is 0.
  if swing_frac lt 0.1
    let freq_khz = 0
  end
  let oscillates = swing_frac ge 0.9

  echo "swing_frac = $&swing_frac"
  echo "freq_khz = $&freq_khz"
  echo "oscillates = $&oscillates"
  echo "iin_na = $&iin_na"
  echo "edges = $&edges"
end
.endc
.end
