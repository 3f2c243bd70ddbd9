* settled level read at the stop time, where the last time point lands short of the stop
vin a 0 pwl(0 0 10p 0 20p 0.7)
r1 a y 1k
c1 y 0 1f
.control
tran 2p 5641.09p 0 2p
meas tran s2 find v(y) at=5641.09p
let short = 5641.09e-12 - time[length(time) - 1]
echo "@ s2 $&s2 short $&short"
quit
.endc
.end
