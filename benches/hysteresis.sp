ROTAC comparator hysteresis on the threshold-setting part
.param lsb={(vinhi-vinlo)/64}
.include threshold.spice

* sweeps across the transitions that bits 5, 0, 1, 2, 3 and 4 decide (codes 32, 33, 34, 36, 40, 48)
* Each transition is swept up and down within 14 mV, first at 80 uV/ns and then at 160 uV/ns, so
* the trip points can be taken back to zero rate. The bench starts at the low end because the
* operating point fails with the input held mid-range.
vsource vsource 0 pwl(0n {vinlo} 100n {vinlo} 102n {vinlo+32*lsb-14m} 202n {vinlo+32*lsb-14m}
+ 552n {vinlo+32*lsb+14m} 902n {vinlo+32*lsb-14m} 1077n {vinlo+32*lsb+14m} 1252n {vinlo+32*lsb-14m}
+ 1254n {vinlo+33*lsb-14m} 1314n {vinlo+33*lsb-14m} 1664n {vinlo+33*lsb+14m} 2014n {vinlo+33*lsb-14m}
+ 2189n {vinlo+33*lsb+14m} 2364n {vinlo+33*lsb-14m} 2366n {vinlo+34*lsb-14m} 2426n {vinlo+34*lsb-14m}
+ 2776n {vinlo+34*lsb+14m} 3126n {vinlo+34*lsb-14m} 3301n {vinlo+34*lsb+14m} 3476n {vinlo+34*lsb-14m}
+ 3478n {vinlo+36*lsb-14m} 3538n {vinlo+36*lsb-14m} 3888n {vinlo+36*lsb+14m} 4238n {vinlo+36*lsb-14m}
+ 4413n {vinlo+36*lsb+14m} 4588n {vinlo+36*lsb-14m} 4590n {vinlo+40*lsb-14m} 4650n {vinlo+40*lsb-14m}
+ 5000n {vinlo+40*lsb+14m} 5350n {vinlo+40*lsb-14m} 5525n {vinlo+40*lsb+14m} 5700n {vinlo+40*lsb-14m}
+ 5702n {vinlo+48*lsb-14m} 5762n {vinlo+48*lsb-14m} 6112n {vinlo+48*lsb+14m} 6462n {vinlo+48*lsb-14m}
+ 6637n {vinlo+48*lsb+14m} 6812n {vinlo+48*lsb-14m})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(xcompare0.tail) v(xcompare1.tail) v(xcompare2.tail) v(xcompare3.tail) v(xcompare4.tail) v(xcompare5.tail)
tran 0.5n 6812n
wrdata hysteresis.txt v(vsource) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(xcompare0.tail) v(xcompare1.tail) v(xcompare2.tail) v(xcompare3.tail) v(xcompare4.tail) v(xcompare5.tail)
.endc
.end
