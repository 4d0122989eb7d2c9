ROTAC comparator hysteresis on the threshold-setting part
.param lsb={(vinhi-vinlo)/64}
.include threshold.spice

* sweeps across the transitions that bits 5, 0, 1, 2, 3 and 4 decide (codes 32, 33, 34, 36, 40, 48)
* Each transition is swept from 20 mV below to 14 mV above, first at 80 uV/ns and then at
* 160 uV/ns, so the trip points can be taken back to zero rate. The window leans low because the
* slow corners move the transitions down by up to 14 mV. The bench starts at the low end because the
* operating point fails with the input held mid-range.
vsource vsource 0 pwl(0n {vinlo} 100n {vinlo} 102n {vinlo+32*lsb-20m} 202n {vinlo+32*lsb-20m}
+ 627n {vinlo+32*lsb+14m} 1052n {vinlo+32*lsb-20m} 1264.5n {vinlo+32*lsb+14m} 1477n {vinlo+32*lsb-20m}
+ 1479n {vinlo+33*lsb-20m} 1539n {vinlo+33*lsb-20m} 1964n {vinlo+33*lsb+14m} 2389n {vinlo+33*lsb-20m}
+ 2601.5n {vinlo+33*lsb+14m} 2814n {vinlo+33*lsb-20m} 2816n {vinlo+34*lsb-20m} 2876n {vinlo+34*lsb-20m}
+ 3301n {vinlo+34*lsb+14m} 3726n {vinlo+34*lsb-20m} 3938.5n {vinlo+34*lsb+14m} 4151n {vinlo+34*lsb-20m}
+ 4153n {vinlo+36*lsb-20m} 4213n {vinlo+36*lsb-20m} 4638n {vinlo+36*lsb+14m} 5063n {vinlo+36*lsb-20m}
+ 5275.5n {vinlo+36*lsb+14m} 5488n {vinlo+36*lsb-20m} 5490n {vinlo+40*lsb-20m} 5550n {vinlo+40*lsb-20m}
+ 5975n {vinlo+40*lsb+14m} 6400n {vinlo+40*lsb-20m} 6612.5n {vinlo+40*lsb+14m} 6825n {vinlo+40*lsb-20m}
+ 6827n {vinlo+48*lsb-20m} 6887n {vinlo+48*lsb-20m} 7312n {vinlo+48*lsb+14m} 7737n {vinlo+48*lsb-20m}
+ 7949.5n {vinlo+48*lsb+14m} 8162n {vinlo+48*lsb-20m})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(xcompare0.tail) v(xcompare1.tail) v(xcompare2.tail) v(xcompare3.tail) v(xcompare4.tail) v(xcompare5.tail)
tran 0.5n 8162n
wrdata hysteresis.txt v(vsource) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(xcompare0.tail) v(xcompare1.tail) v(xcompare2.tail) v(xcompare3.tail) v(xcompare4.tail) v(xcompare5.tail)
.endc
.end
