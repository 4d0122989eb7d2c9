ROTAC 500 kHz triangle
.include ../analog/rotac.spice
* the code that the trim search keeps at tt on the extracted slice
.param trimcode=4
.include fixture.spice

* one full-scale period after a settling time
vsource vsource 0 pwl(0 {vinlo} 100n {vinlo} 1100n {vinhi} 2100n {vinlo})
vpd pd_level 0 0

* the sparse solver for larger circuits: the same figures for about a quarter less CPU time
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.2n 2100n
wrdata fast.txt v(vsource) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
