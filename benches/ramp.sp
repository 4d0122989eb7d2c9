ROTAC slow ramp
.include ../analog/rotac.spice
.param trimcode=8
.param lsbtime=50n
.include fixture.spice

* full-range rise after a settling time, then a hold for the last codes to show
vsource vsource 0 pwl(0 {vinlo} 200n {vinlo} {200n+64*lsbtime} {vinhi} {300n+64*lsbtime} {vinhi})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 3500n
wrdata ramp.txt v(vsource) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
