ROTAC comparator hysteresis at the converter input
.include ../analog/rotac.spice
.param trimcode=8
.param lsb={(vinhi-vinlo)/64}
.include fixture.spice

* slow sweeps up and down across the transitions that bits 0 to 5 decide
* The source moves 40 uV a nanosecond within 6 mV of each transition, so a comparator decision
* of 10 ns moves each trip point by 0.4 mV the way it was going, and the hysteresis reads about
* 0.8 mV high. DC sweeps would leave the delay out, but they fail to converge where the
* comparator's positive feedback folds the transfer.
vsource vsource 0 pwl(
+ 0 {vinlo+lsb*1-0.006}
+ 60n {vinlo+lsb*1-0.006}
+ 360n {vinlo+lsb*1+0.006}
+ 660n {vinlo+lsb*1-0.006}
+ 670n {vinlo+lsb*2-0.006}
+ 720n {vinlo+lsb*2-0.006}
+ 1020n {vinlo+lsb*2+0.006}
+ 1320n {vinlo+lsb*2-0.006}
+ 1330n {vinlo+lsb*4-0.006}
+ 1380n {vinlo+lsb*4-0.006}
+ 1680n {vinlo+lsb*4+0.006}
+ 1980n {vinlo+lsb*4-0.006}
+ 1990n {vinlo+lsb*8-0.006}
+ 2040n {vinlo+lsb*8-0.006}
+ 2340n {vinlo+lsb*8+0.006}
+ 2640n {vinlo+lsb*8-0.006}
+ 2650n {vinlo+lsb*16-0.006}
+ 2700n {vinlo+lsb*16-0.006}
+ 3000n {vinlo+lsb*16+0.006}
+ 3300n {vinlo+lsb*16-0.006}
+ 3310n {vinlo+lsb*32-0.006}
+ 3360n {vinlo+lsb*32-0.006}
+ 3660n {vinlo+lsb*32+0.006}
+ 3960n {vinlo+lsb*32-0.006})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xslice0.xcompare.tail) v(xdut.xslice1.xcompare.tail) v(xdut.xslice2.xcompare.tail)
+ v(xdut.xslice3.xcompare.tail) v(xdut.xslice4.xcompare.tail) v(xdut.xslice5.xcompare.tail)
tran 0.5n 3960n
wrdata hysteresis.txt v(vsource) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xslice0.xcompare.tail) v(xdut.xslice1.xcompare.tail) v(xdut.xslice2.xcompare.tail)
+ v(xdut.xslice3.xcompare.tail) v(xdut.xslice4.xcompare.tail) v(xdut.xslice5.xcompare.tail)
.endc
.end
