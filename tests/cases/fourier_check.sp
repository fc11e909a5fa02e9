* Known tones for the conversion post script against ngspice's fourier

VIF difference lo_part sin(0.3 50m 10Meg 0 0 23)
VLO lo_part 0 sin(0 2m 2.4G)
VRF rf 0 sin(0 14.142m 2.41G 0 0 63)

.control
set num_threads=1
tran 5p 200n 0 5p
fourier 10Meg v(difference)
fourier 2.41G v(rf)
linearize v(difference) v(rf)
set wr_singlescale=false
wrdata conversion.txt v(difference) v(rf)
.endc
.end
