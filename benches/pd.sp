ROTAC power-down and release
.include ../analog/rotac.spice
.param trimcode=8
.param lsb={(vinhi-vinlo)/64}
.include fixture.spice

* input to code 21 from the low end, then to code 2 while powered down, then back to code 21
* The run starts active at the low end, where the operating point converges, so the first power-down
* begins from a running converter as in use.
vsource vsource 0 pwl(0 {vinlo} 10n {vinlo} 11n {vinlo+21.5*lsb} 200n {vinlo+21.5*lsb} 201n {vinlo+2.5*lsb}
+ 1500n {vinlo+2.5*lsb} 1501n {vinlo+21.5*lsb})

* power-down held 1 us, released at code 2; then 140 ns, released at code 21
vpd pd_level 0 pwl(0 0 120n 0 121n {vdd} 1120n {vdd} 1121n 0 1480n 0 1481n {vdd} 1620n {vdd} 1621n 0)

* the sparse solver for larger circuits: the same figures for about a quarter less CPU time
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pd) v(vsource) vdd#branch vref_source#branch vbias_supply#branch v(xdut.b5) v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0) v(xdut.clear)
* run the cold corners at a 0.1 ns maximum step
* At 0.2 ns the ff_cold run stopped with a time step too small at 30 ns, where the converter first
* settles; the operating point gives the temperature that the sign-off set.
op
let celsius = @rref[temp]
if celsius < 0
  tran 0.1n 1980n
else
  tran 0.2n 1980n
end
let idd = 0 - i(vdd)
let iref = 0 - i(vref_source)
let ibias = 0 - i(vbias_supply)
wrdata pd.txt v(pd) v(vsource) idd iref ibias v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.b5) v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0) v(xdut.clear)
.endc
.end
