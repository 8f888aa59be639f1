* 50 ohm series resistor into a 50 ohm shunt, shunt at port 1
v1 src1 0 dc 0 ac 2 30
r1 src1 p1 50 noisy=0
rseries p2 p1 50
rshunt p1 0 50
r2 src2 p2 50 noisy=0
v2 src2 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* port 1 driven
ac lin 200 0.1e9 20e9
wrdata sparam.txt v(src1) v(p1) v(src2) v(p2)

* port 2 driven, at another amplitude and phase
alter v1 acmag=0
alter v2 acmag=0.5
alter v2 acphase=-45
ac lin 200 0.1e9 20e9
wrdata sparam2.txt v(src1) v(p1) v(src2) v(p2)
.endc
.end
