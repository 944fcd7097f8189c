* Ideal VCO for testing the vco_tune bench: CLK is a square wave at fzero + fslope V(VCTRL) whose
* rising edges fall at phases 0.25, 1.25 and so on, and it stops once VCTRL is above stopat. PD
* high holds the phase at zero. The supply draws iconst while PD is low. The test sets fzero,
* fslope, stopat and iconst.
.subckt vco VCTRL PD CLK VIN VSS
BRATE VSS phase I = (V(PD) < V(VIN) / 2 && V(VCTRL) < {stopat}) ? {fzero} + {fslope} * V(VCTRL) : 0
CPHASE phase VSS 1
RPHASE phase VSS 1e15
BCLK CLK VSS V = V(VIN) / 2 * (1 + tanh(50 * sin(2 * pi * (V(phase) - 0.25))))
BSUPPLY VIN VSS I = V(PD) < V(VIN) / 2 ? {iconst} : 0
.ends
