* unit: drain current of one pass unit when it is on
* VIN at {vdd} (1.8 V at every corner), gate at 0 V and drain held at 1.6 V, the regulated
* VOUT, so the unit works at the 200 mV dropout it is sized for. unit_ma is positive out of
* the drain.

VSUP vin 0 {vdd}
VGATE g 0 0
VDRAIN vout 0 1.6
XDUT g vin vout pass_unit

.control
op
let unit_ma = 1e3 * i(vdrain)
print unit_ma
.endc
.end
