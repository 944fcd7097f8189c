* bias: the reference current at each corner, and its start from zero supply and after EN
* VIN ramps from 0 V to VIN over 1 us with EN tied to VIN, so the first start is from zero.
* IOUT feeds a source that ramps with VIN to 0.9 V, where the error amplifier's diode will hold
* it. EN falls at 30 us and rises again at 40 us. A start is the time from the start of the VIN
* ramp, or from EN rising, to the last time IOUT is outside 10 % of the current averaged over
* 25 to 30 us. The start-up's kick overshoots to about twelve times that current first. A
* reference that stays below 0.1 uA has not started, and the run prints no figure. Gear
* integration keeps the trapezoidal rule from ringing in the sampled current.

VSUP vin 0 pwl(0 0 1u {vdd})
VEN en 0 pwl(0 0 1u {vdd} 30u {vdd} 30.01u 0 40u 0 40.01u {vdd})
VLOAD iout 0 pwl(0 0 1u 0.9)
XDUT en iout vin 0 bias
.option method=gear

.control
let iout = 0
let supply = 0
let off = 0
let t_start = 0
let t_restart = 0
tran 10n 60u 0 50n
meas tran iout avg i(vload) from=25u to=30u
meas tran supply avg i(vsup) from=25u to=30u
meas tran off avg i(vsup) from=35u to=40u
let low = 0.9 * iout
let high = 1.1 * iout
let t_low = 0
let t_high = 0
meas tran t_low when i(vload)=$&low cross=last from=0 to=30u
meas tran t_high when i(vload)=$&high cross=last from=0 to=30u
let t_start = t_low
if t_high > t_low
  let t_start = t_high
end
let t_low = 0
let t_high = 0
meas tran t_low when i(vload)=$&low cross=last from=40u to=60u
meas tran t_high when i(vload)=$&high cross=last from=40u to=60u
let t_restart = t_low
if t_high > t_low
  let t_restart = t_high
end
if iout > 0.1e-6 & t_start > 0 & t_restart > 40e-6
  let iout_ua = 1e6 * iout
  let iq_ua = -1e6 * supply - iout_ua
  let off_ua = -1e6 * off
  let startup_us = 1e6 * t_start
  let restart_us = 1e6 * t_restart - 40
  print iout_ua
  print iq_ua
  print off_ua
  print startup_us
  print restart_us
else
  echo "the reference did not start, no value"
end
.endc
.end
