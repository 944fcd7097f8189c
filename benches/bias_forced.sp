* bias_forced: the reference started from its zero-current state with VIN and EN high
* The operating point holds the mirror's gate at VIN, the diode's gate at ground and the
* start-up node at ground, and releases them at t = 0. forced_us is the last time IOUT is
* outside 10 % of the current averaged over 15 to 20 us. A reference that stays below 0.1 uA has
* not started, and the run prints no figure. Gear integration keeps the trapezoidal rule from
* ringing in the sampled current.

VSUP vin 0 {vdd}
VEN en 0 {vdd}
VLOAD iout 0 0.9
XDUT en iout vin 0 bias
.option method=gear
.ic v(xdut.pb)={vdd} v(xdut.nb)=0 v(xdut.su)=0

.control
let iout = 0
let t_start = 0
tran 10n 20u 0 50n
meas tran iout avg i(vload) from=15u to=20u
let low = 0.9 * iout
let high = 1.1 * iout
let t_low = 0
let t_high = 0
meas tran t_low when i(vload)=$&low cross=last from=0 to=15u
meas tran t_high when i(vload)=$&high cross=last from=0 to=15u
let t_start = t_low
if t_high > t_low
  let t_start = t_high
end
if iout > 0.1e-6 & t_start > 0
  let forced_us = 1e6 * t_start
  let forced_iout_ua = 1e6 * iout
  print forced_us
  print forced_iout_ua
else
  echo "the reference did not start, no value"
end
.endc
.end
