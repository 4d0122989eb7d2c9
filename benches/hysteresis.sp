ROTAC comparator hysteresis at the converter input
.include ../analog/rotac.spice
.param trimcode=8
.param lsb={(vinhi-vinlo)/64}
.include fixture.spice

* one DC sweep across the transitions that bits 0 to 5 decide, up and back down at each
* A single sweep starts every point from the last, so each latch stays on its branch, and a DC
* sweep leaves the comparator's delay out of the trip points. The source moves 0.1 mV a step
* within 12 mV of a transition and 0.5 mV a step between transitions.
vsweep sweep 0 0
bsource vsource 0 v=pwl(v(sweep),
+ 0, vinlo+lsb*1-0.012,
+ 240, vinlo+lsb*1+0.012,
+ 480, vinlo+lsb*1-0.012,
+ 505, vinlo+lsb*2-0.012,
+ 745, vinlo+lsb*2+0.012,
+ 985, vinlo+lsb*2-0.012,
+ 1035, vinlo+lsb*4-0.012,
+ 1275, vinlo+lsb*4+0.012,
+ 1515, vinlo+lsb*4-0.012,
+ 1615, vinlo+lsb*8-0.012,
+ 1855, vinlo+lsb*8+0.012,
+ 2095, vinlo+lsb*8-0.012,
+ 2295, vinlo+lsb*16-0.012,
+ 2535, vinlo+lsb*16+0.012,
+ 2775, vinlo+lsb*16-0.012,
+ 3175, vinlo+lsb*32-0.012,
+ 3415, vinlo+lsb*32+0.012,
+ 3655, vinlo+lsb*32-0.012)
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xslice0.xcompare.tail) v(xdut.xslice1.xcompare.tail) v(xdut.xslice2.xcompare.tail)
+ v(xdut.xslice3.xcompare.tail) v(xdut.xslice4.xcompare.tail) v(xdut.xslice5.xcompare.tail)
dc vsweep 0 3655 1
wrdata hysteresis.txt v(vsource) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
+ v(xdut.xslice0.xcompare.tail) v(xdut.xslice1.xcompare.tail) v(xdut.xslice2.xcompare.tail)
+ v(xdut.xslice3.xcompare.tail) v(xdut.xslice4.xcompare.tail) v(xdut.xslice5.xcompare.tail)
.endc
.end
