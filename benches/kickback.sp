* kickback: largest excursion of the comparator's VREF pin from 1.6 V within one clock period
* VREF comes from 1.6 V through 10 kohm and VOUT is stiff. VOUT alternates between +2 mV and
* -2 mV at each falling edge, so every decision flips. The fourth period is measured.

VSUP vin 0 {vdd}
VOUT vout 0 pulse(1.602 1.598 113n 1n 1n 124n 250n)
VREF0 vref0 0 1.6
RREF vref0 vref 10k
VCLK clk 0 pulse(0 {vdd} 50n 1n 1n 61.5n 125n)
XDUT clk vout vref dec vin 0 comparator
CDEC dec 0 300f

* KLU factors the extracted RC network faster than the default solver, with the same result
.option klu

.control
tran 0.05n 550n
meas tran vref_top max v(vref) from=425n to=550n
meas tran vref_bottom min v(vref) from=425n to=550n
meas tran dec_swing pp v(dec) from=50n to=550n
if dec_swing > 1
  let kickback_mv = 1e3 * max(vref_top - 1.6, 1.6 - vref_bottom)
  print kickback_mv
else
  echo "kickback: DEC did not toggle, no value"
end
.endc
.end
