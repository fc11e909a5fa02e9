* Synthetic sbmixer for the compression bench tests: the RF passes a polynomial whose fundamental falls by
* (3/4) k3 A^2 + (5/8) k5 A^4 of itself at a peak A, and the LO difference mixes it down through a 4 ns pole.
* The test sets synthetic_k3 and synthetic_k5. Internal nodes stand in for the block's, so that the bench's
* headroom senses have voltages to read.
.subckt sbmixer VDD VSS RF LOP LON IFP IFN D0 D1 D2 D3 D4

* COMPRESSION AND MIXING
BCOMPRESSED compressed VSS V = v(RF, VSS) * (1 - synthetic_k3 * v(RF, VSS) ^ 2 - synthetic_k5 * v(RF, VSS) ^ 4)
BMIXED mixed VSS V = 4 * v(compressed, VSS) * v(LOP, LON)
RPOLE mixed filtered 1k
CPOLE filtered VSS 4p

* OUTPUTS
BIFP IFP VSS V = 0.9 + 0.5 * v(filtered, VSS)
BIFN IFN VSS V = 0.9 - 0.5 * v(filtered, VSS)

* NODES THAT THE HEADROOM SENSES READ
BG1 g1 VSS V = 0.5 + v(RF, VSS)
BT t VSS V = 0.4 + 0.1 * v(RF, VSS)
BGP gp VSS V = 0.6 + 0.5 * v(LOP, LON)
BGN gn VSS V = 0.6 - 0.5 * v(LOP, LON)
BDP dp VSS V = v(IFP, VSS)
BDN dn VSS V = v(IFN, VSS)

* LOADS ON THE INPUTS
RSUPPLY VDD VSS 1k
RRF RF VSS 1k
.ends sbmixer
