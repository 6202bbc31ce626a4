* Two clocks for the wrdata reader test
* Generates two_clocks.txt in this folder: ngspice -b two_clocks.sp

* Clocks of 1 ns, the second 200 ps later and wider
vfirst first 0 pulse(0 1 100p 50p 50p 300p 1n)
vsecond second 0 pulse(0 1 300p 50p 50p 550p 1n)
rfirst first 0 1k
rsecond second 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 25p 2.5n 0 25p
wrdata two_clocks.txt v(first) v(second)
.endc
.end
