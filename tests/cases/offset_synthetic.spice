* Synthetic sbmixer for the offset bench tests: V(IFP) - V(IFN) is synthetic_offset less the signed code times
* synthetic_lsb, plus an LO term that only a mean over whole LO periods removes. The test sets the parameters.
.subckt sbmixer VDD VSS RF LOP LON IFP IFN D0 D1 D2 D3 D4

* CODE
BMAGNITUDE magnitude VSS V = u(v(D0, VSS) - 0.5 * v(VDD, VSS)) + 2 * u(v(D1, VSS) - 0.5 * v(VDD, VSS))
+ + 4 * u(v(D2, VSS) - 0.5 * v(VDD, VSS)) + 8 * u(v(D3, VSS) - 0.5 * v(VDD, VSS))
BSIGN sign VSS V = 2 * u(v(D4, VSS) - 0.5 * v(VDD, VSS)) - 1

* OUTPUTS
BDIFFERENCE difference VSS V = synthetic_offset - v(sign, VSS) * v(magnitude, VSS) * synthetic_lsb
+ + synthetic_ripple * v(LOP, LON)
BIFP IFP VSS V = 0.9 + 0.5 * v(difference, VSS)
BIFN IFN VSS V = 0.9 - 0.5 * v(difference, VSS)

* LOADS ON THE INPUTS
RSUPPLY VDD VSS 1k
RRF RF VSS 1k
.ends sbmixer
