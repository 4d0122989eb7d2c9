ROTAC slow ramp on the threshold-setting part
.param lsbtime=50n
.include threshold.spice

* full-range rise after a settling time, then a hold for the last codes to show
vsource vsource 0 pwl(0 {vinlo} 200n {vinlo} {200n+64*lsbtime} {vinhi} {300n+64*lsbtime} {vinhi})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 0.5n 3500n
wrdata ramp.txt v(vsource) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
