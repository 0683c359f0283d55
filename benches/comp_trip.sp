selbias comp_trip: comparator trip point against VREF, found by bisection

* ==============================================================================
* comp_trip.sp : comparator trip point against VREF by bisection
* ==============================================================================

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP sits at vref + vin for each trial, through the RBIAS pin's impedance. A
* trial runs three clock cycles from its operating point, and the control block
* halves the window around the trip point after each one. The first decision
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
* samples abort with a time step too small at the first clock edge.

.option reltol=1e-5

* The first two trials sit at the window's edges, +-40 mV, and check the
* polarity. Twelve halvings then leave a bracket of 0.02 mV.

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
tran 2n 2.9u 0 10n
write comp_trip.raw $probes
set appendwrite

alterparam vin = $&high
reset
save $probes
tran 2n 2.9u 0 10n
write comp_trip.raw $probes

* Bisection
* The bounds live in the const plot, which every new run leaves in place. CMP
* high means INP below VREF, so the trip point then lies above the trial.
setplot const
let count = 0
while count lt 12
  setplot const
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  save $probes
  tran 2n 2.9u 0 10n
  write comp_trip.raw $probes
  let last = length(v(cmp)) - 1
  let below = v(cmp)[last] gt v(vdda)[last] / 2
  set trial = $curplot
  setplot const
  let flag = {$trial}.below
  if flag
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end
.endc

.end
