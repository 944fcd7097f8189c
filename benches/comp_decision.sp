* comp_decision: comparator decision time at 2 mV overdrive, both signs
* VOUT is driven stiff and VREF through 10 kohm. Each measured decision follows a decision
* of the other sign, and DEC carries the regulator's load (64 mux selects, the abs stage and
* the column wire, 300 fF). Clock at 8 MHz with 1 ns edges.

VSUP vin 0 {vdd}
* -30 mV, +2 mV, +30 mV, -2 mV; each value changes at a falling clock edge
VOUT vout 0 pwl(0 1.570 113n 1.570 114n 1.602 238n 1.602 239n 1.630 363n 1.630 364n 1.598)
VREF0 vref0 0 1.6
RREF vref0 vref 10k
VCLK clk 0 pulse(0 {vdd} 50n 1n 1n 61.5n 125n)
XDUT clk vout vref dec vin 0 comparator
CDEC dec 0 300f

* KLU factors the extracted RC network faster than the default solver, with the same result
.option klu

.control
tran 0.05n 480n
meas tran vsupply find v(vin) at=10n
let half = vsupply / 2

* each measured decision must start from the other sign and land within its own cycle
meas tran dec_before_up find v(dec) at=174n
meas tran dec_after_up find v(dec) at=237n
meas tran dec_before_down find v(dec) at=424n
meas tran dec_after_down find v(dec) at=479n
if (dec_before_up < half) & (dec_after_up > half) & (dec_before_down > half) & (dec_after_down < half)
  meas tran t_up trig v(clk) val=$&half rise=2 targ v(dec) val=$&half rise=1 td=170n
  meas tran t_down trig v(clk) val=$&half rise=4 targ v(dec) val=$&half fall=1 td=420n
  let t_decide_ns = 1e9 * t_up
  print t_decide_ns
  let t_decide_ns = 1e9 * t_down
  print t_decide_ns
else
  echo "comp_decision: a decision at 2 mV went the wrong way, no value"
end
.endc
.end
