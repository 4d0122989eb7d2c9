ROTAC comparator hysteresis at the converter input
.include ../analog/rotac.spice
.param trimcode=8
.param lsb={(vinhi-vinlo)/64}
.include fixture.spice

* slow sweeps up and down across the transitions that bits 0 to 5 decide
* The source moves 20 uV a nanosecond within 8 mV of each transition, so a comparator decision
* of 10 ns moves each trip point by 0.2 mV the way it was going, and the hysteresis reads about
* 0.4 mV high. DC sweeps would leave the delay out, but they fail to converge where the
* comparator's positive feedback folds the transfer.
vsource vsource 0 pwl(
+ 0 {vinlo+lsb*1-0.008}
+ 60n {vinlo+lsb*1-0.008}
+ 860n {vinlo+lsb*1+0.008}
+ 1660n {vinlo+lsb*1-0.008}
+ 1670n {vinlo+lsb*2-0.008}
+ 1720n {vinlo+lsb*2-0.008}
+ 2520n {vinlo+lsb*2+0.008}
+ 3320n {vinlo+lsb*2-0.008}
+ 3330n {vinlo+lsb*4-0.008}
+ 3380n {vinlo+lsb*4-0.008}
+ 4180n {vinlo+lsb*4+0.008}
+ 4980n {vinlo+lsb*4-0.008}
+ 4990n {vinlo+lsb*8-0.008}
+ 5040n {vinlo+lsb*8-0.008}
+ 5840n {vinlo+lsb*8+0.008}
+ 6640n {vinlo+lsb*8-0.008}
+ 6650n {vinlo+lsb*16-0.008}
+ 6700n {vinlo+lsb*16-0.008}
+ 7500n {vinlo+lsb*16+0.008}
+ 8300n {vinlo+lsb*16-0.008}
+ 8310n {vinlo+lsb*32-0.008}
+ 8360n {vinlo+lsb*32-0.008}
+ 9160n {vinlo+lsb*32+0.008}
+ 9960n {vinlo+lsb*32-0.008})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xslice0.xcompare.tail) v(xdut.xslice1.xcompare.tail) v(xdut.xslice2.xcompare.tail)
+ v(xdut.xslice3.xcompare.tail) v(xdut.xslice4.xcompare.tail) v(xdut.xslice5.xcompare.tail)
tran 0.5n 9960n
wrdata hysteresis.txt v(vsource) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xslice0.xcompare.tail) v(xdut.xslice1.xcompare.tail) v(xdut.xslice2.xcompare.tail)
+ v(xdut.xslice3.xcompare.tail) v(xdut.xslice4.xcompare.tail) v(xdut.xslice5.xcompare.tail)
.endc
.end
