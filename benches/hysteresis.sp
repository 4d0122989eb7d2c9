ROTAC comparator hysteresis on the threshold-setting part
.param lsb={(vinhi-vinlo)/64}
.include threshold.spice

* sweeps across the transitions that bits 5, 0, 1, 2, 3 and 4 decide (codes 32, 33, 34, 36, 40, 48)
* Each transition is swept up and down within 8 mV, first at 80 uV/ns and then at 160 uV/ns, so
* the trip points can be taken back to zero rate. The bench starts at the low end because the
* operating point fails with the input held mid-range.
vsource vsource 0 pwl(0n {vinlo} 100n {vinlo} 102n {vinlo+32*lsb-8m} 202n {vinlo+32*lsb-8m}
+ 402n {vinlo+32*lsb+8m} 602n {vinlo+32*lsb-8m} 702n {vinlo+32*lsb+8m} 802n {vinlo+32*lsb-8m}
+ 804n {vinlo+33*lsb-8m} 864n {vinlo+33*lsb-8m} 1064n {vinlo+33*lsb+8m} 1264n {vinlo+33*lsb-8m}
+ 1364n {vinlo+33*lsb+8m} 1464n {vinlo+33*lsb-8m} 1466n {vinlo+34*lsb-8m} 1526n {vinlo+34*lsb-8m}
+ 1726n {vinlo+34*lsb+8m} 1926n {vinlo+34*lsb-8m} 2026n {vinlo+34*lsb+8m} 2126n {vinlo+34*lsb-8m}
+ 2128n {vinlo+36*lsb-8m} 2188n {vinlo+36*lsb-8m} 2388n {vinlo+36*lsb+8m} 2588n {vinlo+36*lsb-8m}
+ 2688n {vinlo+36*lsb+8m} 2788n {vinlo+36*lsb-8m} 2790n {vinlo+40*lsb-8m} 2850n {vinlo+40*lsb-8m}
+ 3050n {vinlo+40*lsb+8m} 3250n {vinlo+40*lsb-8m} 3350n {vinlo+40*lsb+8m} 3450n {vinlo+40*lsb-8m}
+ 3452n {vinlo+48*lsb-8m} 3512n {vinlo+48*lsb-8m} 3712n {vinlo+48*lsb+8m} 3912n {vinlo+48*lsb-8m}
+ 4012n {vinlo+48*lsb+8m} 4112n {vinlo+48*lsb-8m})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(xcompare0.tail) v(xcompare1.tail) v(xcompare2.tail) v(xcompare3.tail) v(xcompare4.tail) v(xcompare5.tail)
tran 0.5n 4112n
wrdata hysteresis.txt v(vsource) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(xcompare0.tail) v(xcompare1.tail) v(xcompare2.tail) v(xcompare3.tail) v(xcompare4.tail) v(xcompare5.tail)
.endc
.end
