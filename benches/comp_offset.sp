* comp_offset: comparator input offset at 1.6 V common mode, one mismatch sample per run
* VOUT is driven stiff and VREF through 10 kohm, as in the regulator. The offset is the
* VOUT - VREF at which DEC flips, found by bisection over +-30 mV. The sample must then decide
* 2 mV above its offset high and 2 mV below it low, or it prints no value.

VSUP vin 0 {vdd}
VOUT vout 0 pwl(0 1.6 1u 1.6)
VREF0 vref0 0 1.6
RREF vref0 vref 10k
VCLK clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
XDUT clk vout vref dec vin 0 comparator
CDEC dec 0 300f

* These breakpoints hold the time step to 0.1 ns from the trial edge until the latch has
* decided. A coarse step there turned 2 mV decisions the wrong way at ss.
VGUARD guard 0 pwl(0 0 150.0n 0 150.1n 0 150.2n 0 150.3n 0 150.4n 0 150.5n 0 150.6n 0 150.7n 0
+ 150.8n 0 150.9n 0 151.0n 0 151.1n 0 151.2n 0 151.3n 0 151.4n 0 151.5n 0)

* A small print step or the default reltol moves a sample's offset by up to 0.3 mV, so the
* time step between the edges is held by reltol. KLU factors the extracted RC network 2.5 times
* faster than the default solver, with the same offsets.
.option reltol=1e-4 klu

.control
* Each decision is one transient: a conditioning decision at 50 ns, the input steps to the
* trial value at 55 ns, the trial decision at 150 ns, and DEC is read at 195 ns. The step comes
* right after the conditioning decision because the preamplifier needs about ten time constants
* (5.8 ns after extraction) to settle a 30 mV step to a few microvolts. The latch has already
* decided by then.
* Vectors made after a transient belong to its plot, so the search state is created here.
let vcm = 1.6
let span = 30e-3
let lo = -span
let hi = span
let mid = 0
let previous = 1
let end_lo = 0
let end_hi = 0
let trial = 0
let half = 0
let step = 0
let vpre = 0
let vtry = 0
let above = 0
let below = 0

* RANGE ENDS
let vpre = vcm + span
let vtry = vcm - span
alter @vout[pwl] = [ 0 $&vpre 55n $&vpre 56n $&vtry ]
tran 1n 200n
meas tran dec_lo find v(dec) at=195n
meas tran vsupply find v(vin) at=185n
let half = vsupply / 2
let end_lo = dec_lo
let vpre = vcm - span
let vtry = vcm + span
alter @vout[pwl] = [ 0 $&vpre 55n $&vpre 56n $&vtry ]
tran 1n 200n
meas tran dec_hi find v(dec) at=195n
let end_hi = dec_hi

* BISECTION
* every trial starts from a decision of the other sign than the last trial's
if (end_lo < half) & (end_hi > half)
  while step < 14
    let mid = (lo + hi) / 2
    if previous > 0.5
      let vpre = vcm - span
    else
      let vpre = vcm + span
    end
    let vtry = vcm + mid
    alter @vout[pwl] = [ 0 $&vpre 55n $&vpre 56n $&vtry ]
    tran 1n 200n
    meas tran dec_mid find v(dec) at=195n
    let trial = dec_mid
    if trial > half
      let hi = mid
      let previous = 1
    else
      let lo = mid
      let previous = 0
    end
    let step = step + 1
  end

  * CHECK AT 2 MV
  let vpre = vcm - span
  let vtry = vcm + hi + 2e-3
  alter @vout[pwl] = [ 0 $&vpre 55n $&vpre 56n $&vtry ]
  tran 1n 200n
  meas tran dec_above find v(dec) at=195n
  let above = dec_above
  let vpre = vcm + span
  let vtry = vcm + lo - 2e-3
  alter @vout[pwl] = [ 0 $&vpre 55n $&vpre 56n $&vtry ]
  tran 1n 200n
  meas tran dec_below find v(dec) at=195n
  let below = dec_below
  if (above > half) & (below < half)
    let offset_mv = 1e3 * (lo + hi) / 2
    print offset_mv
  else
    echo "comp_offset: a decision 2 mV from the offset went the wrong way, no value"
  end
else
  echo "comp_offset: the range ends do not give opposite decisions, no value"
end
.endc
.end
