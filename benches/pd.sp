ROTAC power-down and release
.include ../analog/rotac.spice
.param trimcode=8
.param lsb={(vinhi-vinlo)/64}
.include fixture.spice

* input held at the centre of code 21; PD asserted for 300 ns, then released
vsource vsource 0 {vinlo+21.5*lsb}
vpd pd_level 0 pwl(0 {vdd} 300n {vdd} 301n 0)

.control
set wr_singlescale
set wr_vecnames
save v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pd) v(vsource) vdd#branch vref_source#branch vbias_supply#branch
tran 0.2n 700n
let idd = 0 - i(vdd)
let iref = 0 - i(vref_source)
let ibias = 0 - i(vbias_supply)
wrdata pd.txt v(pd) v(vsource) idd iref ibias v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
