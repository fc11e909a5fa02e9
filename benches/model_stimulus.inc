* Sources and next stage of the model bench, which its block circuit and its model circuit both include.

* TRIM CODE
* The control loop sets each bit to 0 V or to the supply with alter.
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0

* RF AT -30 DBM
* As in the conversion bench. The code runs set its amplitude to 0.
.param rf_dbm = -30
VRF rf 0 dc 0 sin(0 {sqrt(200 * 10 ** ((rf_dbm - 30) / 10))} 2.41G)

* LO, 0.3 V PEAK PER SIDE FROM 50 OHM
VLOP lop_source 0 dc 0.6 sin(0.6 0.3 2.4G)
VLON lon_source 0 dc 0.6 sin(0.6 -0.3 2.4G)
RLOP lop_source lop 50
RLON lon_source lon 50

* NEXT STAGE
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p
