Two tones for the wrdata reader test
* Generator of wrdata_tones.txt: ngspice -b tests/cases/wrdata_tones.sp from this folder
Va a 0 SIN(0 1 1G 0 0 0)
Vb b 0 SIN(0 1 1G 0 0 90)
Ra a 0 1k
Rb b 0 1k
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(a) v(b)
tran 10p 2n 0 10p
linearize v(a) v(b)
wrdata wrdata_tones.txt v(a) v(b)
.endc
.end
