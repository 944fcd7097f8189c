* Ideal clocked comparator for testing the benches: DEC takes the sign of VOUT - VREF - offset
* at each rising clock edge, through an RC of rdec into the bench's DEC load. kick couples CLK
* into VREF through a capacitor, and cvref filters VREF, so the kickback is known by hand.
* leak is a current into VREF, which shifts it from 1.6 V through the bench's 10 kohm. tau is
* the settling time constant of the input, like the preamplifier's, and droop is a current out of
* the held decision. The sense is inverted before the time wrong_until, so that a conditioning
* decision can go the wrong way, and the preamplifier's outputs (pon and pop) sit at 0.9 V plus
* excursion. The test sets the parameters offset, sense (1 or -1), rdec, kick, cvref, leak, tau,
* droop, wrong_until and excursion.
.subckt comparator CLK VOUT VREF DEC VIN VSS
BERR err VSS V = {sense} * (time < {wrong_until} ? -1 : 1) * (V(VOUT) - V(VREF) - {offset})
BPON pon VSS V = 0.9 + {excursion}
BPOP pop VSS V = 0.9
RSETTLE err settled 1k
CSETTLE settled VSS {tau / 1k}
BSETTLED tracked VSS V = V(settled)
* the master tracks while CLK is below VIN/4 and the slave while CLK is above VIN/2, so the
* two never conduct together and the decision falls on the clock's VIN/2 crossing
SMASTER tracked master CLKB VSS master_switch
CMASTER master VSS 1p
BBUFFER held VSS V = V(master)
SSLAVE held slave CLK VSS slave_switch
CSLAVE slave VSS 1f
IDROOP slave VSS {droop}
BCLKB CLKB VSS V = V(VIN) - V(CLK)
BOUT out VSS V = V(slave) > 0 ? V(VIN) : 0
RDEC out DEC {rdec}
CVREF VREF VSS {cvref}
CKICK CLK VREF {kick}
ILEAK VSS VREF {leak}
.model master_switch sw vt=1.35 vh=0 ron=1 roff=1e12
.model slave_switch sw vt=0.9 vh=0 ron=1 roff=1e12
.ends
