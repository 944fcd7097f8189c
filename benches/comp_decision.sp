* comp_decision: comparator decision time at 2 mV overdrive, both signs, its hold at 0.5 MHz and its input lag
* VOUT is driven stiff and VREF through 10 kohm. Each measured decision follows a decision
* of the other sign, and DEC carries the regulator's load (64 mux selects, the abs stage and
* the column wire, 300 fF). Clock edges of 1 ns.
* 8 MHz: decisions at +2 mV and -2 mV.
* 0.5 MHz: decisions at -2 mV, +2 mV and -2 mV, the input changing at each falling edge. DEC
* must hold each decision at the falling edge, where the flip-flops sample, and just before the
* next rising edge.
* Input lag: VOUT ramps through VREF at 1 mV/ns and at 0.2 mV/ns, up and down. A search finds
* the VOUT - VREF at the decision edge where DEC flips. The comparator decides on VOUT as it was
* lag ns earlier, so the up ramp's threshold lies lag x slope above the down ramp's.

VSUP vin 0 {vdd}
* -30 mV, +2 mV, +30 mV, -2 mV; each value changes at a falling clock edge
VOUT vout 0 pwl(0 1.570 113n 1.570 114n 1.602 238n 1.602 239n 1.630 363n 1.630 364n 1.598)
VREF0 vref0 0 1.6
RREF vref0 vref 10k
VCLK clk 0 pulse(0 {vdd} 50n 1n 1n 61.5n 125n)
XDUT clk vout vref dec vin 0 comparator
CDEC dec 0 300f

* The lag and 0.5 MHz runs step with up to 1 ns and 5 ns. These breakpoints hold the step to
* 0.1 ns from each rising edge until DEC has switched, every 100 ns from the edge at 50 ns. A
* coarse step there turned 2 mV decisions the wrong way at ss.
VGUARD guard 0 pwl(0 0 50.0n 0 50.1n 0 50.2n 0 50.3n 0 50.4n 0 50.5n 0 50.6n 0 50.7n 0 50.8n 0
+ 50.9n 0 51.0n 0 51.1n 0 51.2n 0 51.3n 0 51.4n 0 51.5n 0 51.6n 0 51.7n 0 51.8n 0 51.9n 0
+ 52.0n 0 52.1n 0 52.2n 0 52.3n 0 52.4n 0 52.5n 0 52.6n 0 52.7n 0 52.8n 0 52.9n 0 53.0n 0
+ 100n 0) r=0

* The lag search needs the tolerance of the offset bench. KLU factors the extracted RC network
* faster than the default solver, with the same result.
.option reltol=1e-4 klu

.control
let vcm = 1.6
let half = 0
let supply = 0
let fast_up_ns = 0
let fast_down_ns = 0
let slow_up_ns = 0
let slow_down_ns = 0
let ok = 1
let t_decide_ns = 0
let slope = 0
let direction = 0
let tc = 0
let t_start = 0
let t_end = 0
let t_read = 0
let t_stop = 0
let reach = 0
let v_start = 0
let v_end = 0
let lo = 0
let hi = 0
let x = 0
let step = 0
let end_lo = 0
let end_hi = 0
let up_mv = 0
let lag = 0
let ramp_ok = 0
let lag_fast_ns = 0
let lag_slow_ns = 0

* 8 MHZ
tran 0.05n 480n
meas tran vsupply find v(vin) at=10n
let half = vsupply / 2
let supply = vsupply

* each measured decision must start from the other sign and land within its own cycle
meas tran dec_before_up find v(dec) at=174n
meas tran dec_after_up find v(dec) at=237n
meas tran dec_before_down find v(dec) at=424n
meas tran dec_after_down find v(dec) at=479n
if (dec_before_up < half) & (dec_after_up > half) & (dec_before_down > half) & (dec_after_down < half)
  meas tran t_up trig v(clk) val=$&half rise=2 targ v(dec) val=$&half rise=1 td=170n
  meas tran t_down trig v(clk) val=$&half rise=4 targ v(dec) val=$&half fall=1 td=420n
  let fast_up_ns = 1e9 * t_up
  let fast_down_ns = 1e9 * t_down
else
  echo "comp_decision: a decision at 2 mV went the wrong way at 8 MHz"
  let ok = 0
end

* INPUT LAG
* Each run conditions the comparator at the ramp's starting level at the edge at 50 ns. VOUT
* stays there until the ramp passes vcm + x at the decision edge at 150.5 ns, and DEC is read
* 45 ns later. The slow ramp searches over +-9 mV, so that it still starts after the
* conditioning decision.
alter @vclk[pulse] = [ 0 $&supply 50n 1n 1n 49n 100n ]
let tc = 150.5e-9
let t_end = tc + 30e-9
let t_read = tc + 45e-9
let t_stop = tc + 46e-9
foreach rate 1e6 0.2e6
  let slope = $rate
  if slope > 0.5e6
    let reach = 30e-3
  else
    let reach = 9e-3
  end
  let ramp_ok = 1
  foreach sign 1 -1
    let direction = $sign
    let lo = -reach
    let hi = reach
    let step = -2
    while step < 8
      if step = -2
        let x = -reach
      else
        if step = -1
          let x = reach
        else
          let x = (lo + hi) / 2
        end
      end
      let v_start = vcm - direction * reach
      let t_start = tc - (direction * x + reach) / slope
      let v_end = vcm + x + direction * slope * 30e-9
      alter @vout[pwl] = [ 0 $&v_start $&t_start $&v_start $&t_end $&v_end ]
      tran 0.1n $&t_stop 0 1n
      meas tran dec_ramp find v(dec) at=$&t_read
      if step = -2
        let end_lo = dec_ramp
      else
        if step = -1
          let end_hi = dec_ramp
        else
          if dec_ramp > half
            let hi = x
          else
            let lo = x
          end
        end
      end
      let step = step + 1
    end
    if (end_lo > half) | (end_hi < half)
      let ramp_ok = 0
    end
    if direction > 0
      let up_mv = 1e3 * (lo + hi) / 2
    else
      let lag = (1e-3 * up_mv - (lo + hi) / 2) / (2 * slope)
    end
  end
  if ramp_ok
    if slope > 0.5e6
      let lag_fast_ns = 1e9 * lag
      print lag_fast_ns
    else
      let lag_slow_ns = 1e9 * lag
      print lag_slow_ns
    end
  else
    echo "comp_decision: the ramp's range ends do not give opposite decisions, no lag"
  end
end

* 0.5 MHZ
* one guard window for each rising edge, every 2 us
alter @vguard[pwl] = [ 0 0 50.0n 0 50.1n 0 50.2n 0 50.3n 0 50.4n 0 50.5n 0 50.6n 0 50.7n 0 50.8n 0 50.9n 0 51.0n 0 51.1n 0 51.2n 0 51.3n 0 51.4n 0 51.5n 0 51.6n 0 51.7n 0 51.8n 0 51.9n 0 52.0n 0 52.1n 0 52.2n 0 52.3n 0 52.4n 0 52.5n 0 52.6n 0 52.7n 0 52.8n 0 52.9n 0 53.0n 0 2000n 0 ] = [ 0 0 49.8n 0 49.9n 0 50n 0 50.1n 0 50.2n 0 50.3n 0 50.4n 0 50.5n 0 50.6n 0 50.7n 0 50.8n 0 50.9n 0 51n 0 51.1n 0 51.2n 0 51.3n 0 51.4n 0 51.5n 0 51.6n 0 51.7n 0 51.8n 0 51.9n 0 52n 0 52.1n 0 52.2n 0 52.3n 0 52.4n 0 52.5n 0 52.6n 0 52.7n 0 52.8n 0 52.9n 0 53n 0 2000n 0 ]
alter @vclk[pulse] = [ 0 $&supply 50n 1n 1n 999n 2000n ]
alter @vout[pwl] = [ 0 1.598 1050n 1.598 1051n 1.602 3050n 1.602 3051n 1.598 ]
tran 1n 6050n 0 5n
meas tran low_at_fall find v(dec) at=1051.5n
meas tran low_before_edge find v(dec) at=2049.5n
meas tran high_at_fall find v(dec) at=3051.5n
meas tran high_before_edge find v(dec) at=4049.5n
meas tran low_again_at_fall find v(dec) at=5051.5n
meas tran low_again_before_edge find v(dec) at=6049.5n
if (low_at_fall < half) & (low_before_edge < half) & (low_again_at_fall < half) & (low_again_before_edge < half) & (high_at_fall > half) & (high_before_edge > half)
  meas tran t_up trig v(clk) val=$&half rise=2 targ v(dec) val=$&half rise=1 td=2000n
  meas tran t_down trig v(clk) val=$&half rise=3 targ v(dec) val=$&half fall=1 td=4000n
  let slow_up_ns = 1e9 * t_up
  let slow_down_ns = 1e9 * t_down
else
  echo "comp_decision: a 2 mV decision at 0.5 MHz went the wrong way or was not held until the next edge"
  let ok = 0
end

if ok
  let t_decide_ns = fast_up_ns
  print t_decide_ns
  let t_decide_ns = fast_down_ns
  print t_decide_ns
  let t_decide_ns = slow_up_ns
  print t_decide_ns
  let t_decide_ns = slow_down_ns
  print t_decide_ns
else
  echo "comp_decision: no value"
end

.endc
.end
