selbias comp_trip: comparator trip point against VREF, found by bisection

* ==============================================================================
* comp_trip.sp : comparator trip point against VREF by bisection
* ==============================================================================

.include $ROOT/benches/blocks.inc

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP sits at vref + vin for each trial, through the RBIAS pin's impedance. A
* trial runs three clock cycles from its operating point, and the control block
* narrows the window around the trip point after each one. The first decision
* of a trial is made without the kickback of an earlier cycle, so only the
* later two count.

.param vref = 0.6
.param vin  = 0

VDDA   vdda     0        {vdd}

VINP   inp_src  0        {vref + vin}
RINP   inp_src  inp      60k
CINP   inp      0        2p
CWINP  inp      0        0.1p

VREFS  vref_src 0        {vref}
RREF   vref_src inn      1k
CREF   inn      0        1p
CWREF  inn      0        50f

* CMPCLK, rising at 0.5 us, 1.5 us and 2.5 us
VCLK   clk_src  0        PULSE({vddd} 0 0.5u 5n 5n 495n 1u)
RCLK   clk_src  clk_in   1k
XICK   vdda     0        clk_in cmpclk iface_inv

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

XDUT   vdda     0        inp    inn    cmpclk cmp    comparator
XLOAD  vdda     0        cmp    cmp_n  iface_inv

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* reltol is tightened for this deck because at the project's 1e-4 some mismatch
* samples abort with a time step too small at the first clock edge. With the
* extracted core one sample at slow still aborted at the end of an evaluation
* pulse, and 1 Tohm from every node to ground (1 pA at 1 V, 60 nV across the
* pin's 60 kOhm) lets it through. Two samples at slow still stopped there, so
* the time step is held to 2 ns.

.option reltol=1e-5 rshunt=1e12

* The first two trials sit at the window's edges, +-40 mV, and check the
* polarity. A bisection follows. A trial whose two counted decisions differ
* marks a zone where the comparator remembers its last decision, and each
* later trial then halves the wider of the two gaps between that zone and the
* nearest clear trials, so clear trials close in from both sides. The search
* stops once every gap is within 0.01 mV, after at most 28 trials.

.control
set num_threads=1
set probes = ( v(inp) v(inp_src) v(inn) v(vref_src) v(cmpclk) v(cmp) v(vdda) )

* Window edges
setplot const
let low  = -40m
let high = 40m

alterparam vin = $&low
reset
save $probes
tran 2n 2.9u 0 2n
write comp_trip.raw $probes
set appendwrite

alterparam vin = $&high
reset
save $probes
tran 2n 2.9u 0 2n
write comp_trip.raw $probes

* Search
* The bounds live in the const plot, which every new run leaves in place. CMP
* high means INP below VREF, so the trip point then lies above the trial. low
* and high are the nearest clear trials below and above the zone, and
* zone_low and zone_high span the trials between them.
setplot const
let zone      = 0
let zone_low  = 0
let zone_high = 0
let count     = 0
while count lt 28
  setplot const
  let middle = (low + high) / 2
  let gap    = high - low
  if zone
    let gap_below = zone_low - low
    let gap_above = high - zone_high
    if gap_above ge gap_below
      let middle = (zone_high + high) / 2
      let gap    = gap_above
    else
      let middle = (low + zone_low) / 2
      let gap    = gap_below
    end
  end
  if gap le 10u
    break
  end

  alterparam vin = $&middle
  reset
  save $probes
  tran 2n 2.9u 0 2n
  write comp_trip.raw $probes

  * Decisions of the second and third cycles, as the post script reads them
  let half   = v(vdda)[0] / 2
  let second = mean(v(cmp) * (time ge 1.85u) * (time le 1.95u)) / mean((time ge 1.85u) * (time le 1.95u)) gt half
  let third  = mean(v(cmp) * (time ge 2.85u)) / mean(time ge 2.85u) gt half
  set trial = $curplot
  setplot const
  let second = {$trial}.second
  let third  = {$trial}.third

  if second ne third
    if zone
      if middle lt zone_low
        let zone_low = middle
      end
      if middle gt zone_high
        let zone_high = middle
      end
    else
      let zone      = 1
      let zone_low  = middle
      let zone_high = middle
    end
  else
    * A clear trial on the far side of the zone widens it
    if third
      if zone & (middle gt zone_high)
        let zone_high = middle
      else
        let low = middle
      end
    else
      if zone & (middle lt zone_low)
        let zone_low = middle
      else
        let high = middle
      end
    end
  end
  let count = count + 1
end
.endc

.end
