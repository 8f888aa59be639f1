* lone kit rppd resistor, thermal noise at 27 C
.lib cornerRES.lib res_typ
.temp 27

i1 0 a dc 1e-6 ac 1
vsub sub! 0 0
xr1 a 0 sub! rppd w=0.5e-6 l=5e-6 b=0 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* resistance from a 1 uA and a 2 uA point
dc i1 1e-6 2e-6 1e-6
wrdata resistance.txt v(a)

noise v(a) i1 dec 5 1e5 1e7
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
