* sample_hold: droop over the longest hold, the pedestal, and tracking at the top clock
* CLK runs at the 0.1 MHz floor, so each hold lasts 5 us. The S/H tracks IN while CLK is low
* and holds from each rising edge (5, 15 and 25 us). IN sits at 0.3 V, 1.4 V and 0.95 V before
* the holds (the amplifier's lowest output, the top and the middle of the control range), and
* moves 0.1 us into each hold to the far end of that span (to 0.3 V from the middle), so the
* switch holds off the largest swing. The pedestal is OUT 0.2 us into the hold less IN before
* the edge, and the droop is OUT's change from then to 10 ns before the hold ends. OUT carries
* the V-to-I's gate (8 um x 2 um nfet). gmin is lowered because the default 1e-12 S alone
* would droop the node by about 13 uV a hold. A second transient clocks the cell at 15 MHz, the
* VCO's top, from a rising edge at 5.09 us, so IN's 1.1 V step at 5.1 us comes while it holds.
* track_error_mv is |OUT - IN| at the end of the track phase that follows.

.param clock_period=10u clock_delay=5u
VSUP vin 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {clock_delay} 1n 1n {clock_period / 2 - 1n} {clock_period})
VIN in 0 pwl(0 0.3 5.1u 0.3 5.11u 1.4 15.1u 1.4 15.11u 0.3 20u 0.3 20.01u 0.95 25.1u 0.95 25.11u 0.3)
XDUT in clk out vin 0 sample_hold
XLOAD vin out 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-18

.control
let index = 0
let start = 0
let at = 0
let before = 0
let after = 0
let pedestal = 0
let droop = 0
let pedestal_mv = 0
let droop_mv = 0
let t_fall = 0
let t_rise = 0
let track = 0
let track_error_mv = 0
tran 5n 30u 0 20n
while index < 3
  let start = 5e-6 + 10e-6 * index
  let at = start - 10e-9
  meas tran before find v(in) at=$&at
  let at = start + 0.2e-6
  meas tran after find v(out) at=$&at
  * the droop is taken from a difference vector, since OUT itself prints to 1 uV only
  let held = v(out) - after
  let at = start + 5e-6 - 10e-9
  meas tran droop find held at=$&at
  let pedestal = 1e3 * (after - before)
  let droop = 1e3 * droop
  echo "hold $&index at $&before V: pedestal $&pedestal mV, droop $&droop mV"
  if abs(pedestal) > pedestal_mv
    let pedestal_mv = abs(pedestal)
  end
  if abs(droop) > droop_mv
    let droop_mv = abs(droop)
  end
  let index = index + 1
end
print pedestal_mv
print droop_mv

alterparam clock_period = 66.67n
alterparam clock_delay = 5.09u
reset
tran 0.1n 5.5u 0 1n
let half = mean(v(vin)) / 2
meas tran t_fall when v(clk)=$&half fall=1 td=5.11u
meas tran t_rise when v(clk)=$&half rise=1 td=$&t_fall
let gap = v(out) - v(in)
meas tran track find gap at=$&t_rise
let track_error_mv = 1e3 * abs(track)
print track_error_mv
.endc
.end
