* comp_offset: comparator input offset at 1.6 V common mode, one mismatch sample per run
* VOUT is driven stiff and VREF through 10 kohm, as in the regulator. The offset is the
* VOUT - VREF at which DEC flips, found by bisection over +-30 mV.

VSUP vin 0 {vdd}
VOUT vout 0 pwl(0 1.6 1u 1.6)
VREF0 vref0 0 1.6
RREF vref0 vref 10k
VCLK clk 0 pulse(0 {vdd} 40n 1n 1n 49n 100n)
XDUT clk vout vref dec vin 0 comparator
CDEC dec 0 300f

* A small print step or the default reltol moves a sample's offset by up to 0.3 mV, so the
* time step is held by reltol instead. KLU factors the extracted RC network 2.5 times faster
* than the default solver, with the same offsets.
.option reltol=1e-4 klu

.control
* Each decision is one transient: a conditioning decision at 40 ns, the input steps to the
* trial value at 45 ns, the trial decision at 140 ns, and DEC is read at 185 ns. The step comes
* right after the conditioning decision because the preamplifier needs about ten time constants
* of 9 ns to settle a 30 mV step to a few microvolts. The latch has already decided by then.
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

* RANGE ENDS
let vpre = vcm + span
let vtry = vcm - span
alter @vout[pwl] = [ 0 $&vpre 45n $&vpre 46n $&vtry ]
tran 1n 190n
meas tran dec_lo find v(dec) at=185n
meas tran vsupply find v(vin) at=185n
let half = vsupply / 2
let end_lo = dec_lo
let vpre = vcm - span
let vtry = vcm + span
alter @vout[pwl] = [ 0 $&vpre 45n $&vpre 46n $&vtry ]
tran 1n 190n
meas tran dec_hi find v(dec) at=185n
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
    alter @vout[pwl] = [ 0 $&vpre 45n $&vpre 46n $&vtry ]
    tran 1n 190n
    meas tran dec_mid find v(dec) at=185n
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
  let offset_mv = 1e3 * (lo + hi) / 2
  print offset_mv
else
  echo "comp_offset: the range ends do not give opposite decisions, no value"
end
.endc
.end
