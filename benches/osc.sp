* osc: least single-cycle swing and frequency of the buffered clock under the pump
* The clock phases drive a copy of kick_pump with the hold capacitor and the 10 pF gate of
* the start-up switch on VCP, which starts from 0 V. Each flying capacitor passes the pumped
* charge on, so the buffer sources that charge through its pull-up while its phase is high
* and sinks it through its pull-down while its phase is low. The input current includes what
* the pump draws from VIN through its first stage.
* vdd has no default here. ngspice keeps the last definition of a parameter, so a default
* would override the vdd that the caller puts in front of the deck.
*
* The swing grows while the pump charges, so the highest and lowest levels over a window would
* hide a weak cycle. We read each phase's swing over every single cycle instead and take the
* least. A cycle runs from one rising crossing of ring node n0 through half of VIN to the next,
* counting only crossings after the VIN ramp. n0 cuts the cycles rather than ck, because under
* the pump a clock phase can sag so far that it never crosses half of VIN. The reading starts
* at the third crossing and ends where VCP first passes the trip, which stops the run, or at
* the run's cap of 20 ms, the limit on the first pulse.
* A ring that stalls leaves a tail longer than its longest whole cycle, and the swing over the
* last such length of the run counts as one more cycle. A run without a whole cycle to read
* gives a swing and a frequency of 0.
*
* The time step follows the corner's own clock. A probe run measures the period of n0 up to
* its third rising crossing, and the main run takes a step of that period over points. Where
* the probe finds no period, the main run steps at 1/440 of period, the clock period of the
* slowest corner, sf, which runs at 0.46 kHz under the pump after extraction. The probe takes
* 4400 points in that period, 0.5 us at 200 mV. A probe of 1/440 of the period, 5 us, stopped
* SG13G2's ring with Timestep too small.
*
* The cap and the steps follow VIN by the ring's period against VIN relative to 200 mV, taken
* between a subthreshold slope of 36 mV and the milder 60 mV that the ring shows above 200 mV.
* The cap takes the slower of the two and the steps the faster.
.param period = 2.2m
.param charging = 20m
.param trip = 0.52
.param skip_cycles = 2
.param probe_points = 4400
.param points = 100
.param ramp = 10u
.param steep = {(vdd / 0.2) * exp((0.2 - vdd) / 0.036)}
.param mild = {(vdd / 0.2) * exp((0.2 - vdd) / 0.060)}
.param cap = {charging * max(steep, mild)}
.param probe_step = {period / probe_points * min(steep, mild)}
.param fallback_step = {period / 440 * min(steep, mild)}
* SKY130's hold capacitor, hold_pf in the [pump] table of its design file
.param hold = 2p
.param gate = 10p
.csparam vdd = {vdd}
.csparam ramp = {ramp}
.csparam cap = {cap}
.csparam trip = {trip}
.csparam skip_cycles = {skip_cycles}
.csparam probe_step = {probe_step}
.csparam fallback_step = {fallback_step}
.csparam points = {points}

XDUT vin 0 ck ckb kick_ring
XPUMP vin 0 ck ckb vcp kick_pump
* VIN steps from 0 V, so the operating point holds every node, VCP too, at 0 V.
VIN vin 0 pwl(0 0 {ramp} {vdd})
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
let low = vdd / 4
let counted = 0
let first_rise = 0
let third_rise = 0
let clock = 0
let main_step = fallback_step
let aborted = 0
let tries = 0

* peak-to-peak swing of a wave over the points where held is 1, and the lesser of two values
define spread(wave, held) vecmax(held * wave - (1 - held) * 1e3) - vecmin(held * wave + (1 - held) * 1e3)
define lesser(one, other) one + (other lt one) * (other - one)

* A run that cannot start or a probe loop past its count ends the bench with no figures.
* Each pass of the loop counts one crossing or ends it, so the count leaves one pass to spare.
if vdd le 0
  echo "VIN is $&vdd V, so nothing runs"
  let aborted = 1
end

* probe run up to the third rising crossing of n0
* A crossing counts only after n0 has fallen below a quarter of VIN, so that a slow edge of n0
* that wavers about half of VIN starts one cycle and not two.
if aborted eq 0
  stop when v(xdut.n0) < $&low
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
  stop when v(xdut.n0) > $&level
  resume
  if vecmax(time) ge cap * 0.999
    break
  end
  let counted = counted + 1
  if counted eq 1
    let first_rise = vecmax(time)
  end
  if counted eq 3
    let third_rise = vecmax(time)
  end
  delete all
  stop when v(xdut.n0) < $&low
  resume
end
delete all
if counted ge 3
  let clock = (third_rise - first_rise) / 2
  let main_step = clock / points
end

* main run up to the trip or the cap
if aborted eq 0
  stop when v(vcp) > $&trip
  tran $&main_step $&cap
  let tend = vecmax(time)
  let npoints = length(time)

  * rising crossings of n0 between neighbouring points after the ramp
  * Points without a crossing are put at 1e3 s, far past the end of any run.
  let before = v(xdut.n0)[0, npoints - 2]
  let after = v(xdut.n0)[1, npoints - 1]
  let starts = time[0, npoints - 2]
  let ends = time[1, npoints - 1]
  let rising = (before lt level) * (after ge level) * (starts ge ramp)
  let rise = rising * (after - before) + (1 - rising)
  let crossing = rising * (starts + (level - before) / rise * (ends - starts)) + (1 - rising) * 1e3
  let crossings = mean(rising) * length(rising)

  * least swing of either phase over the whole cycles after the third crossing
  * The count of crossings is a float and can run the loop once more than there are
  * crossings, so the loop also stops when the next crossing is past the end of the run.
  * As in the probe, a crossing counts only after n0 has fallen below a quarter of VIN.
  let found = 0
  let tried = 0
  let previous = -1
  let cursor = -1
  let first = 0
  let cycles = 0
  let longest = 0
  let least = 1e3
  while tried lt crossings
    let tried = tried + 1
    let next = vecmin(crossing + (crossing le cursor) * 1e3)
    if next gt tend
      break
    end
    let cursor = next
    let counts = 1
    if found ge 1
      let between = (time gt previous) * (time lt next)
      if vecmin(between * v(xdut.n0) + (1 - between) * 1e3) ge low
        let counts = 0
      end
    end
    if counts eq 1
      let found = found + 1
      if found gt skip_cycles + 1
        let inside = (time ge previous) * (time le next)
        let least = lesser(least, lesser(spread(v(ck), inside), spread(v(ckb), inside)))
        if next - previous gt longest
          let longest = next - previous
        end
        let cycles = cycles + 1
      end
      if found eq skip_cycles + 1
        let first = next
      end
      let previous = next
    end
  end

  * stalled tail as one more cycle
  if cycles ge 1 and tend - previous gt longest
    let inside = time ge (tend - longest)
    let least = lesser(least, lesser(spread(v(ck), inside), spread(v(ckb), inside)))
  end

  * Without a whole cycle to read, the input current is the mean over the run's late half.
  if cycles ge 1
    let swing_frac = least / vdd
    let freq_khz = cycles / (previous - first) / 1e3
  else
    let swing_frac = 0
    let freq_khz = 0
    let first = tend / 2
  end
  meas tran supplied avg i(vin) from=$&first to=$&tend
  let iin_na = -1e9 * supplied
  let oscillates = swing_frac ge 0.9
  let vcp_end = v(vcp)[npoints - 1]

  echo "swing_frac = $&swing_frac"
  echo "freq_khz = $&freq_khz"
  echo "oscillates = $&oscillates"
  echo "iin_na = $&iin_na"
  echo "cycles = $&cycles"
  echo "tstart = $&first"
  echo "tstop = $&tend"
  echo "vcp_end = $&vcp_end"
end
.endc
.end
