* comp_offset: comparator input offset at 1.6 V common mode, one mismatch sample per run
* VOUT is driven stiff and VREF through 10 kohm, as in the regulator. The offset is the
* VOUT - VREF at which DEC flips, found by bisection over +-30 mV. The sample must then decide
* 2 mV above its offset high and 2 mV below it low, or it prints no value. Every trial checks
* that its conditioning decision had the intended sign and that the preamplifier's outputs
* stayed within 0.1 V of the range from 0 V to VIN, or the sample prints no value.
* The precharge couples about 0.2 V into the preamplifier's outputs at each falling edge, which
* took them to within 0.2 mV of VIN at ff, so the range allows 0.1 V beyond each rail. A sample
* that a coarse step had broken reached -1.7 V.

VSUP vin 0 {vdd}
VOUT vout 0 pwl(0 1.6 1u 1.6)
VREF0 vref0 0 1.6
RREF vref0 vref 10k
VCLK clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
XDUT clk vout vref dec vin 0 comparator
CDEC dec 0 300f

* These breakpoints hold the time step to 0.1 ns for 1.5 ns from each rising edge, the
* conditioning decision at 50 ns and the trial at 150 ns. A coarse step at either turned decisions
* the wrong way.
VGUARD guard 0 pwl(0 0 50.0n 0 50.1n 0 50.2n 0 50.3n 0 50.4n 0 50.5n 0 50.6n 0 50.7n 0 50.8n 0
+ 50.9n 0 51.0n 0 51.1n 0 51.2n 0 51.3n 0 51.4n 0 51.5n 0 100n 0) r=0

* A small print step or the default reltol moves a sample's offset by up to 0.3 mV, so the
* time step between the edges is held by reltol. KLU factors the extracted RC network 2.5 times
* faster than the default solver, with the same offsets.
.option reltol=1e-4 klu

.control
* Each trial is one transient: a conditioning decision at 50 ns, the input steps to the trial
* value at 55 ns, the trial decision at 150 ns, and DEC is read at 195 ns. The step comes right
* after the conditioning decision because the preamplifier needs about ten time constants
* (5.8 ns after extraction) to settle a 30 mV step to a few microvolts. The latch has already
* decided by then.
* Trials 0 and 1 are the range ends, 2 to 11 the bisection, 12 and 13 the checks 2 mV from
* the offset. Each starts from a decision of the other sign than the one it expects. Ten halvings
* leave 59 uV of the 60 mV range, so the printed midpoint is within 30 uV of the flip.
* Vectors made after a transient belong to its plot, so the search state is created here.
let vcm = 1.6
let span = 30e-3
let lo = -span
let hi = span
let mid = 0
let previous = 1
let end_lo = 0
let end_hi = 0
let above = 0
let below = 0
let half = 0
let supply = 0
let trial = 0
let vpre = 0
let vtry = 0
let decided = 0
let conditioned = 0
let sound = 1
let searching = 1

while trial < 14
  * INPUTS
  if trial = 0
    let vpre = vcm + span
    let vtry = vcm - span
  end
  if trial = 1
    let vpre = vcm - span
    let vtry = vcm + span
  end
  if (trial > 1) & (trial < 12)
    let mid = (lo + hi) / 2
    if previous > 0.5
      let vpre = vcm - span
    else
      let vpre = vcm + span
    end
    let vtry = vcm + mid
  end
  if trial = 12
    let vpre = vcm - span
    let vtry = vcm + hi + 2e-3
  end
  if trial = 13
    let vpre = vcm + span
    let vtry = vcm + lo - 2e-3
  end

  alter @vout[pwl] = [ 0 $&vpre 55n $&vpre 56n $&vtry ]
  tran 1n 200n
  meas tran vsupply find v(vin) at=185n
  meas tran dec_pre find v(dec) at=145n
  meas tran dec_try find v(dec) at=195n
  meas tran pon_low min v(xdut.pon)
  meas tran pon_high max v(xdut.pon)
  meas tran pop_low min v(xdut.pop)
  meas tran pop_high max v(xdut.pop)
  let supply = vsupply
  let half = supply / 2
  let decided = dec_try
  let conditioned = dec_pre

  * TRIAL CHECKS
  if (vpre > vcm) & (conditioned < half)
    echo "comp_offset: trial $&trial was conditioned low by an input above VREF"
    let sound = 0
  end
  if (vpre < vcm) & (conditioned > half)
    echo "comp_offset: trial $&trial was conditioned high by an input below VREF"
    let sound = 0
  end
  if (pon_low < -0.1) | (pop_low < -0.1) | (pon_high > supply + 0.1) | (pop_high > supply + 0.1)
    echo "comp_offset: in trial $&trial a preamplifier output left the range from -0.1 V to VIN + 0.1 V"
    let sound = 0
  end

  * SEARCH
  if trial = 0
    let end_lo = decided
  end
  if trial = 1
    let end_hi = decided
    if (end_lo > half) | (end_hi < half)
      echo "comp_offset: the range ends do not give opposite decisions, no value"
      let searching = 0
      let trial = 14
    end
  end
  if (trial > 1) & (trial < 12)
    if decided > half
      let hi = mid
      let previous = 1
    else
      let lo = mid
      let previous = 0
    end
  end
  if trial = 12
    let above = decided
  end
  if trial = 13
    let below = decided
  end
  let trial = trial + 1
end

if searching
  if (above > half) & (below < half)
    if sound
      let offset_mv = 1e3 * (lo + hi) / 2
      print offset_mv
    else
      echo "comp_offset: a trial was not sound, no value"
    end
  else
    echo "comp_offset: a decision 2 mV from the offset went the wrong way, no value"
  end
end
.endc
.end
