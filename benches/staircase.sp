ROTAC staircase at code centres
.include ../analog/rotac.spice
.param trimcode=8
.param lsb={(vinhi-vinlo)/64}
.include fixture.spice

* 16 code centres across the range, 100 ns each, 1 ns edges
.param c0=0 c1=4 c2=8 c3=13 c4=17 c5=21 c6=25 c7=29 c8=34 c9=38 c10=42 c11=46 c12=50 c13=55 c14=59 c15=63
vsource vsource 0 pwl(0 {vinlo+(c0+0.5)*lsb}
+ 100n {vinlo+(c0+0.5)*lsb} 101n {vinlo+(c1+0.5)*lsb} 200n {vinlo+(c1+0.5)*lsb} 201n {vinlo+(c2+0.5)*lsb}
+ 300n {vinlo+(c2+0.5)*lsb} 301n {vinlo+(c3+0.5)*lsb} 400n {vinlo+(c3+0.5)*lsb} 401n {vinlo+(c4+0.5)*lsb}
+ 500n {vinlo+(c4+0.5)*lsb} 501n {vinlo+(c5+0.5)*lsb} 600n {vinlo+(c5+0.5)*lsb} 601n {vinlo+(c6+0.5)*lsb}
+ 700n {vinlo+(c6+0.5)*lsb} 701n {vinlo+(c7+0.5)*lsb} 800n {vinlo+(c7+0.5)*lsb} 801n {vinlo+(c8+0.5)*lsb}
+ 900n {vinlo+(c8+0.5)*lsb} 901n {vinlo+(c9+0.5)*lsb} 1000n {vinlo+(c9+0.5)*lsb} 1001n {vinlo+(c10+0.5)*lsb}
+ 1100n {vinlo+(c10+0.5)*lsb} 1101n {vinlo+(c11+0.5)*lsb} 1200n {vinlo+(c11+0.5)*lsb} 1201n {vinlo+(c12+0.5)*lsb}
+ 1300n {vinlo+(c12+0.5)*lsb} 1301n {vinlo+(c13+0.5)*lsb} 1400n {vinlo+(c13+0.5)*lsb} 1401n {vinlo+(c14+0.5)*lsb}
+ 1500n {vinlo+(c14+0.5)*lsb} 1501n {vinlo+(c15+0.5)*lsb})
vpd pd_level 0 0

* the sparse solver for larger circuits: the same figures for about a quarter less CPU time
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.2n 1600n
wrdata staircase.txt v(vsource) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
