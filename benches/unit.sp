* unit: drain current of one pass unit when it is on
* VIN at {vdd} (1.8 V at every corner), gate at 0 V and drain held at 1.6 V, the regulated
* VOUT, so the unit works at the 200 mV dropout it is sized for. unit_ma is positive out of
* the drain.
* The DC sweep after it moves the drain from 0.10 V to 1.75 V in 0.05 V steps for the loop
* model's unit curve. Point k of the sweep lies at 0.10 + 0.05 k V and is printed in the same
* sign as curve_ma_<VOUT>v (curve_ma_0p10v for k = 0).

VSUP vin 0 {vdd}
VGATE g 0 0
VDRAIN vout 0 1.6
XDUT g vin vout pass_unit

.control
op
let unit_ma = 1e3 * i(vdrain)
print unit_ma

* CURVE
dc VDRAIN 0.1 1.75 0.05
let curve_ma_0p10v = 1e3 * i(vdrain)[0]
let curve_ma_0p15v = 1e3 * i(vdrain)[1]
let curve_ma_0p20v = 1e3 * i(vdrain)[2]
let curve_ma_0p25v = 1e3 * i(vdrain)[3]
let curve_ma_0p30v = 1e3 * i(vdrain)[4]
let curve_ma_0p35v = 1e3 * i(vdrain)[5]
let curve_ma_0p40v = 1e3 * i(vdrain)[6]
let curve_ma_0p45v = 1e3 * i(vdrain)[7]
let curve_ma_0p50v = 1e3 * i(vdrain)[8]
let curve_ma_0p55v = 1e3 * i(vdrain)[9]
let curve_ma_0p60v = 1e3 * i(vdrain)[10]
let curve_ma_0p65v = 1e3 * i(vdrain)[11]
let curve_ma_0p70v = 1e3 * i(vdrain)[12]
let curve_ma_0p75v = 1e3 * i(vdrain)[13]
let curve_ma_0p80v = 1e3 * i(vdrain)[14]
let curve_ma_0p85v = 1e3 * i(vdrain)[15]
let curve_ma_0p90v = 1e3 * i(vdrain)[16]
let curve_ma_0p95v = 1e3 * i(vdrain)[17]
let curve_ma_1p00v = 1e3 * i(vdrain)[18]
let curve_ma_1p05v = 1e3 * i(vdrain)[19]
let curve_ma_1p10v = 1e3 * i(vdrain)[20]
let curve_ma_1p15v = 1e3 * i(vdrain)[21]
let curve_ma_1p20v = 1e3 * i(vdrain)[22]
let curve_ma_1p25v = 1e3 * i(vdrain)[23]
let curve_ma_1p30v = 1e3 * i(vdrain)[24]
let curve_ma_1p35v = 1e3 * i(vdrain)[25]
let curve_ma_1p40v = 1e3 * i(vdrain)[26]
let curve_ma_1p45v = 1e3 * i(vdrain)[27]
let curve_ma_1p50v = 1e3 * i(vdrain)[28]
let curve_ma_1p55v = 1e3 * i(vdrain)[29]
let curve_ma_1p60v = 1e3 * i(vdrain)[30]
let curve_ma_1p65v = 1e3 * i(vdrain)[31]
let curve_ma_1p70v = 1e3 * i(vdrain)[32]
let curve_ma_1p75v = 1e3 * i(vdrain)[33]
print curve_ma_0p10v curve_ma_0p15v curve_ma_0p20v curve_ma_0p25v curve_ma_0p30v curve_ma_0p35v
print curve_ma_0p40v curve_ma_0p45v curve_ma_0p50v curve_ma_0p55v curve_ma_0p60v curve_ma_0p65v
print curve_ma_0p70v curve_ma_0p75v curve_ma_0p80v curve_ma_0p85v curve_ma_0p90v curve_ma_0p95v
print curve_ma_1p00v curve_ma_1p05v curve_ma_1p10v curve_ma_1p15v curve_ma_1p20v curve_ma_1p25v
print curve_ma_1p30v curve_ma_1p35v curve_ma_1p40v curve_ma_1p45v curve_ma_1p50v curve_ma_1p55v
print curve_ma_1p60v curve_ma_1p65v curve_ma_1p70v curve_ma_1p75v
.endc
.end
