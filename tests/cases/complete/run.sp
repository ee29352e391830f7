donvec case: a transient and a dc sweep written as the benches write them
vvdd vdd 0 1.8
isp vdd out dc 0
rload out 0 850
cout out 0 400f
.control
set wr_singlescale
set wr_vecnames
tran 10p 22n 0 20p
wrdata wave.dat v(out)
dc isp 0 360u 20u
wrdata sweep.dat v(out)
.endc
.end
