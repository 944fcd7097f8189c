* vco_tune: VCO frequency at nine equal steps of VCTRL over the error amplifier's output range
* VCTRL steps from 0.5 V (VB at zero error) to 1.4 V (the op-amp's highest output) in 0.1125 V
* steps, the range of design/dldo.toml. Each step is its own transient from PD high, released
* at 50 ns, and fk_mhz is 8 over the time from the 9th to the 17th rising edge of CLK at VIN/2.
* The first step runs for 17 periods of the 0.1 MHz floor, and each later one for 17 periods of
* the step before plus 30 %, so a ring that stops, or slows by more than about a quarter from one
* step to the next, leaves its edges uncounted and the run prints nothing. A smaller fall is
* refused by the post script, which prints no nonlinearity for a curve that does not rise. The
* supply current is averaged over the same 8 periods at the bottom and top steps. CLK drives the
* clock mux's input, about 5 fF.

VSUP vin 0 {vdd}
VPD pd 0 pwl(0 {vdd} 50n {vdd} 51n 0)
VCTRL vctrl 0 0.5
XDUT vctrl pd clk vin 0 vco
CCLK clk 0 5f

.control
let bottom = 0.5
let top = 1.4
let half = 0
let previous = 0.1e6
let slack = 1
let index = 0
let control = 0
let run_s = 0
let step_s = 0
let f_mhz = 0
let iq_bottom_ua = 0
let iq_top_ua = 0
let edge_first = 0
let edge_last = 0
let supply = 0
while index < 9
  let control = bottom + (top - bottom) * index / 8
  alter vctrl dc = $&control
  let run_s = 51e-9 + 17 * slack / previous
  let step_s = 1 / (previous * 200)
  tran $&step_s $&run_s 0 $&step_s
  let half = mean(v(vin)) / 2
  let edge_first = -1
  let edge_last = -1
  let supply = 0
  meas tran edge_first when v(clk)=$&half rise=9
  meas tran edge_last when v(clk)=$&half rise=17
  let index = index + 1
  if edge_first > 0 & edge_last > edge_first
    meas tran supply avg i(vsup) from=edge_first to=edge_last
    let previous = 8 / (edge_last - edge_first)
    let f_mhz = previous / 1e6
    echo "f{$&index}_mhz = $&f_mhz"
    if index = 1
      let iq_bottom_ua = -1e6 * supply
      print iq_bottom_ua
    end
    if index = 9
      let iq_top_ua = -1e6 * supply
      print iq_top_ua
    end
  else
    echo "step $&index: CLK did not make 17 rising edges, no value"
  end
  let slack = 1.3
end
.endc
.end
