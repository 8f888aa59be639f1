* matched 50 ohm pi pad, voltage ratio 1/2, at 27 C
.param z0=50
.param ratio=2
.param rshunt={z0*(ratio+1)/(ratio-1)}
.param rseries={z0*(ratio*ratio-1)/(2*ratio)}
.temp 27

v1 src1 0 dc 0 ac 1
r1 src1 p1 {z0} noisy=0
rin p1 0 {rshunt}
rmid p1 p2 {rseries}
rout p2 0 {rshunt}
r2 p2 0 {z0} noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p2) v1 lin 21 3e9 5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
