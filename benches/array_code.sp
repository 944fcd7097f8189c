* array_code: the 64-unit array stepped from all off to all on and back at 8 MHz
* VOUT is held by sources, and DEC and CLK come from sources. CLK runs at 8 MHz with 1 ns edges
* and its first rising edge at 100 ns, and EN rises at 50 ns. DEC is low for 66 falling edges of
* CLK, high for the next 66 and low for 68 more, each change at a rising edge. While the code
* first climbs, VOUT steps from 1.6 V to 1.4 V and 1.7 V within each period, and the current into
* it is sampled at 1.4 V and 1.7 V 65 and 95 ns after the falling edge. The 1.6 V sample of every
* period comes 120 ns after the falling edge, and one more comes before the first edge. EN falls
* 5 ns after the 200th falling edge and the current is sampled again 115 ns later, before the next
* edge, so that no shift can turn a unit off for EN. At the six edges where the shift crosses a
* clock branch (slices 16, 32 and 48 climbing, 47, 31 and 15 falling) the receiving slice's D and
* both branches' clocks are timed for hold. The post script checks the samples and prints every
* figure. A second transient clocks the array at 0.5 MHz with DEC high, so every unit stays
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

* BREAKPOINTS
* The solver crosses a falling edge of CLK in steps of a few tenths of a nanosecond, which puts
* the crossing times off by as much. The seven timed edges (1, 16, 32, 48, 82, 98 and 114)
* therefore get a breakpoint every 20 ps for 2 ns. The sources drive nothing but their own
* resistor.
VMARK1 mark1 0 pulse(0 1m 162.9n 20p 20p 20p 80p 25)
VMARK2 mark2 mark1 pulse(0 1m 2037.9n 20p 20p 20p 80p 25)
VMARK3 mark3 mark2 pulse(0 1m 4037.9n 20p 20p 20p 80p 25)
VMARK4 mark4 mark3 pulse(0 1m 6037.9n 20p 20p 20p 80p 25)
VMARK5 mark5 mark4 pulse(0 1m 10287.9n 20p 20p 20p 80p 25)
VMARK6 mark6 mark5 pulse(0 1m 12287.9n 20p 20p 20p 80p 25)
VMARK7 mark7 mark6 pulse(0 1m 14287.9n 20p 20p 20p 80p 25)
RMARK mark7 0 1k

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
let early = 0
let before = 0
let ck_send = 0
let ck_receive = 0
let d_change = 0
let supply = 0
let leak = 0
let end_time = 0
* only what the measures read is kept, so the run stays near 1.9 GB instead of growing past 4 GB
save vin clk vout#branch vsup#branch xdut.ck0 xdut.ck1 xdut.ck2 xdut.ck3
save xdut.xs[16].d xdut.xs[32].d xdut.xs[48].d xdut.xs[47].d xdut.xs[31].d xdut.xs[15].d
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

* The tree's four branches at the first falling edge of CLK
meas tran ck0 when v(xdut.ck0)=$&half rise=1
meas tran ck1 when v(xdut.ck1)=$&half rise=1
meas tran ck2 when v(xdut.ck2)=$&half rise=1
meas tran ck3 when v(xdut.ck3)=$&half rise=1
echo "clock $&ck0 $&ck1 $&ck2 $&ck3"

* HOLD WHERE THE SHIFT CROSSES A BRANCH
* At each crossing, climbing and falling, the sending and receiving branches' clocks and the
* receiving slice's D are timed from CLK at VIN/2 at that edge. A meas result keeps seven digits,
* so only a trig-targ difference resolves picoseconds 10 us into the run. A search that started
* at the edge itself missed the branch clocks of the falling code, so CLK and the clocks are
* searched from a quarter period before the edge, and D from a quarter period before the edge
* before, so that a change one edge early is seen. A failed search leaves -1.
let early = first_fall + 15 * period - period / 4
let before = early - period
let ck_send = -1
let ck_receive = -1
let d_change = -1
meas tran ck_send trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck0) val=$&half rise=1 td=$&early
meas tran ck_receive trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck1) val=$&half rise=1 td=$&early
meas tran d_change trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.xs[16].d) val=$&half fall=1 td=$&before
echo "hold 16 16 $&ck_send $&ck_receive $&d_change"

let early = first_fall + 31 * period - period / 4
let before = early - period
let ck_send = -1
let ck_receive = -1
let d_change = -1
meas tran ck_send trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck1) val=$&half rise=1 td=$&early
meas tran ck_receive trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck2) val=$&half rise=1 td=$&early
meas tran d_change trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.xs[32].d) val=$&half fall=1 td=$&before
echo "hold 32 32 $&ck_send $&ck_receive $&d_change"

let early = first_fall + 47 * period - period / 4
let before = early - period
let ck_send = -1
let ck_receive = -1
let d_change = -1
meas tran ck_send trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck2) val=$&half rise=1 td=$&early
meas tran ck_receive trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck3) val=$&half rise=1 td=$&early
meas tran d_change trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.xs[48].d) val=$&half fall=1 td=$&before
echo "hold 48 48 $&ck_send $&ck_receive $&d_change"

let early = first_fall + 81 * period - period / 4
let before = early - period
let ck_send = -1
let ck_receive = -1
let d_change = -1
meas tran ck_send trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck3) val=$&half rise=1 td=$&early
meas tran ck_receive trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck2) val=$&half rise=1 td=$&early
meas tran d_change trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.xs[47].d) val=$&half rise=1 td=$&before
echo "hold 47 82 $&ck_send $&ck_receive $&d_change"

let early = first_fall + 97 * period - period / 4
let before = early - period
let ck_send = -1
let ck_receive = -1
let d_change = -1
meas tran ck_send trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck2) val=$&half rise=1 td=$&early
meas tran ck_receive trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck1) val=$&half rise=1 td=$&early
meas tran d_change trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.xs[31].d) val=$&half rise=1 td=$&before
echo "hold 31 98 $&ck_send $&ck_receive $&d_change"

let early = first_fall + 113 * period - period / 4
let before = early - period
let ck_send = -1
let ck_receive = -1
let d_change = -1
meas tran ck_send trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck1) val=$&half rise=1 td=$&early
meas tran ck_receive trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.ck0) val=$&half rise=1 td=$&early
meas tran d_change trig v(clk) val=$&half fall=1 td=$&early targ v(xdut.xs[15].d) val=$&half rise=1 td=$&before
echo "hold 15 114 $&ck_send $&ck_receive $&d_change"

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
