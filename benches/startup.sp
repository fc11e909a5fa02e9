* sbmixer start-up of the constant-gm reference

* SUPPLY RAMP AND BLOCK
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
XDUT vdd 0 rf lop lon ifp ifn 0 0 0 0 0 sbmixer

* INPUTS AT REST
VRF rf 0 0
RLOP lop 0 50
RLON lon 0 50
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

* LIVE STATE FOR THE OPERATING POINT
* The nodeset starts the operating point in the live state, so that the reference for bias_ratio is never the zero-current state.
.nodeset v(xdut.nb)=0.47 v(xdut.pb)=0.50

.control
set num_threads=1
tran 2n 3u uic
meas tran ramp_sr find v(xdut.sr) at=3u
op
let operating_sr = v(xdut.sr)
let bias_ratio = tran1.ramp_sr / operating_sr
print bias_ratio
wrdata startup_operating_point.txt operating_sr
.endc
.end
