* Known tones for the conversion post script against ngspice's fourier

VIF difference lo_part sin(0.3 50m 10Meg 0 0 23)
VLO lo_part 0 sin(0 2m 2.4G)
VRF rf 0 sin(0 14.142m 2.41G 0 0 63)

.control
set num_threads=1

* RECORD AT 20 PS
* No linearize, as in the bench, so that the post script reads the simulator's own points, here at a step coarser
* than the bench's.
tran 20p 200n 0 20p
set wr_singlescale=false
wrdata conversion.txt v(difference) v(rf)

* FOURIER AT A FINE STEP
* fourier interpolates linearly between the simulator's points, which reads the 2.41 GHz tone 0.0002 dB low at 1 ps.
tran 1p 200n 0 1p
fourier 10Meg v(difference)
fourier 2.41G v(rf)
.endc
.end
