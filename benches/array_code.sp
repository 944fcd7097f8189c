* array_code: the 64-unit array stepped from all off to all on and back at 8 MHz
* VOUT is held by sources, and DEC and CLK come from sources. CLK runs at 8 MHz with 1 ns edges
* and its first rising edge at 100 ns, and EN rises at 50 ns. DEC is low for 66 falling edges of
* CLK, high for the next 66 and low for 68 more, each change at a rising edge. While the code
* first climbs, VOUT steps from 1.6 V to 1.4 V and 1.7 V within each period, and the current into
* it is sampled at 1.4 V and 1.7 V 65 and 95 ns after the falling edge. The 1.6 V sample of every
* period comes 120 ns after the falling edge, and one more comes before the first edge. EN falls
* 5 ns after the 200th falling edge and the current is sampled again 115 ns later, before the next
* edge, so that no shift can turn a unit off for EN. The post script checks the samples and prints
* every figure. A second transient clocks the array at 0.5 MHz with DEC high, so every unit stays
* off. The supply current of clocking is averaged over one period with every unit off in each
* transient.

.param clock_period=125n dec_start=0 vout_low=-0.2 vout_high=0.1
VSUP vin 0 {vdd}
VEN en 0 pwl(0 0 50n 0 51n {vdd} 25042.5n {vdd} 25043.5n 0)
VCLK clk 0 pulse(0 {vdd} 100n 1n 1n {clock_period / 2 - 1n} {clock_period})
VDEC dec 0 pwl(0 {dec_start * vdd} 8350n {dec_start * vdd} 8351n {vdd} 16600n {vdd} 16601n 0)
VLOW vout low pulse(0 {vout_low} 202.5n 5n 5n 25n 125n 66)
VHIGH low high pulse(0 {vout_high} 232.5n 5n 5n 25n 125n 66)
VOUT high 0 1.6
XDUT clk dec en vin vout 0 array

* KLU ran the array 1.6 times faster than the default solver, with the same samples.
.option klu

.control
let first_fall = 162.5e-9
let period = 125e-9
let climb = 66
let edges = 198
let index = 0
let at = 0
let half = 0
let i_1v6 = 0
let i_1v4 = 0
let i_1v7 = 0
let ck0 = 0
let ck1 = 0
let ck2 = 0
let ck3 = 0
let ck1_16 = 0
let d16 = 0
let hold = 0
let supply = 0
let leak = 0
let end_time = 0
tran 0.5n 25160n 0 10n
let end_time = time[length(time) - 1]
let half = mean(v(vin)) / 2

* the trapezoidal rule rings in the current after the units switch until the next breakpoint,
* so each 1.6 V sample follows the clock's rising edge or the end of the 1.7 V step
meas tran i_1v6 find i(vout) at=140n
echo "sample 0 $&i_1v6"
let index = 1
while index <= edges
  let at = first_fall + (index - 1) * period
  let at = at + 120e-9
  meas tran i_1v6 find i(vout) at=$&at
  if index <= climb
    let at = at - 55e-9
    meas tran i_1v4 find i(vout) at=$&at
    let at = at + 30e-9
    meas tran i_1v7 find i(vout) at=$&at
    echo "sample $&index $&i_1v6 $&i_1v4 $&i_1v7"
  else
    echo "sample $&index $&i_1v6"
  end
  let index = index + 1
end
meas tran i_1v6 find i(vout) at=25157.5n
echo "enable_low $&i_1v6"

* The tree's four branches at the first falling edge of CLK, and at the 16th the D input of
* slice 16 (branch 1) after slice 15 (branch 0) turns on, for its hold.
meas tran ck0 when v(xdut.ck0)=$&half rise=1
meas tran ck1 when v(xdut.ck1)=$&half rise=1
meas tran ck2 when v(xdut.ck2)=$&half rise=1
meas tran ck3 when v(xdut.ck3)=$&half rise=1
meas tran ck1_16 when v(xdut.ck1)=$&half rise=16
meas tran d16 when v(xdut.xs[16].d)=$&half fall=1
let hold = d16 - ck1_16
echo "clock $&ck0 $&ck1 $&ck2 $&ck3 $&ck1_16 $&hold"

meas tran supply avg i(vsup) from=16350n to=16475n
meas tran leak avg i(vout) from=16350n to=16475n
echo "clocking 8e6 $&supply $&leak 16475e-9 $&end_time"

alterparam clock_period = 2u
alterparam dec_start = 1
alterparam vout_low = 0
alterparam vout_high = 0
reset
tran 5n 4.2u 0 20n
let end_time = time[length(time) - 1]
meas tran supply avg i(vsup) from=2.1u to=4.1u
meas tran leak avg i(vout) from=2.1u to=4.1u
echo "clocking 0.5e6 $&supply $&leak 4.1e-6 $&end_time"
.endc
.end
