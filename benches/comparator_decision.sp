ROTAC decision comparator behind its own network
.param lsb={(vinhi-vinlo)/64}
.param nominal={vinlo+33*lsb}
.param window=0.016
.param fast=60e3
.param slow=30e3
.param phase=0
.param centre={vinlo+33*lsb}

* supplies, reference and bias
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10
vbias_supply vbias_supply 0 {vdd}
ibias_source vbias_supply ibias {ibias}
rbias_source vbias_supply ibias 10meg
vpd pd 0 0

* network with bit 5 set, so comparator 0 decides the 32 to 33 transition
xnetwork vin vref b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 0 network
vhigh high 0 {vdd}
vlow low 0 0
xb5 b5 high vbench 0 sg13g2_buf_2
xb4 b4 low vbench 0 sg13g2_buf_2
xb3 b3 low vbench 0 sg13g2_buf_2
xb2 b2 low vbench 0 sg13g2_buf_2
xb1 b1 low vbench 0 sg13g2_buf_2
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias
rdly0 vdd idly0 100k
rdly1 vdd idly1 100k
rdly2 vdd idly2 100k
rdly3 vdd idly3 100k
rdly4 vdd idly4 100k
rdly5 vdd idly5 100k

* comparator under test on its own supply, with meters in both inputs
vmeter_inp vp0 dutinp 0
vmeter_inn vf0 dutinn 0
xdut dutinp dutinn out icmp0 pd vdut 0 comparator_decision

* the other five comparators, each with a gate as its load
xcompare5 vp5 vf5 out5 icmp5 pd vdd 0 comparator_decision
xcompare4 vp4 vf4 out4 icmp4 pd vdd 0 comparator_decision
xcompare3 vp3 vf3 out3 icmp3 pd vdd 0 comparator_decision
xcompare2 vp2 vf2 out2 icmp2 pd vdd 0 comparator_decision
xcompare1 vp1 vf1 out1 icmp1 pd vdd 0 comparator_decision
xload5 load5 out5 vbench 0 sg13g2_inv_1
xload4 load4 out4 vbench 0 sg13g2_inv_1
xload3 load3 out3 vbench 0 sg13g2_inv_1
xload2 load2 out2 vbench 0 sg13g2_inv_1
xload1 load1 out1 vbench 0 sg13g2_inv_1

* output load: the leg drivers of five networks and two cleanup gates, about 120 fF
xlegp1 leg1 out vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.502p ad=3.502p ps=23.32u pd=23.32u
xlegn1 leg1 out 0 0 sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xlegp2 leg2 out vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.502p ad=3.502p ps=23.32u pd=23.32u
xlegn2 leg2 out 0 0 sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xlegp3 leg3 out vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.502p ad=3.502p ps=23.32u pd=23.32u
xlegn3 leg3 out 0 0 sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xlegp4 leg4 out vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.502p ad=3.502p ps=23.32u pd=23.32u
xlegn4 leg4 out 0 0 sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xlegp5 leg5 out vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.502p ad=3.502p ps=23.32u pd=23.32u
xlegn5 leg5 out 0 0 sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
rleg1 leg1 0 75k
rleg2 leg2 0 75k
rleg3 leg3 0 75k
rleg4 leg4 0 75k
rleg5 leg5 0 75k
xgate0 gray0 out low vbench 0 sg13g2_xor2_1
xgate1 gray1 low out vbench 0 sg13g2_xor2_1

* input through the source resistance
* The sweep and the steps are two sources in series, and the phase parameter selects one of them.
* The steps are placed around the centre that the sweep measured, so offset and hysteresis drop out.
rsource vsource vin {rsrc}
vsweep vsource vmiddle pwl(
+ 0 {(1-phase)*(nominal-window)}
+ 30n {(1-phase)*(nominal-window)}
+ {30n+2*window/fast} {(1-phase)*(nominal+window)}
+ {50n+2*window/fast} {(1-phase)*(nominal+window)}
+ {50n+4*window/fast} {(1-phase)*(nominal-window)}
+ {70n+4*window/fast} {(1-phase)*(nominal-window)}
+ {70n+4*window/fast+2*window/slow} {(1-phase)*(nominal+window)}
+ {90n+4*window/fast+2*window/slow} {(1-phase)*(nominal+window)}
+ {90n+4*window/fast+4*window/slow} {(1-phase)*(nominal-window)})
vstep vmiddle 0 ac 1 pwl(
+ 0 {phase*(centre-lsb)}
+ 40n {phase*(centre-lsb)} 41n {phase*(centre+lsb)}
+ 90n {phase*(centre+lsb)} 91n {phase*(centre-lsb)}
+ 140n {phase*(centre-lsb)} 141n {phase*(centre+0.25*lsb)}
+ 200n {phase*(centre+0.25*lsb)} 201n {phase*(centre+lsb)}
+ 240n {phase*(centre+lsb)} 241n {phase*(centre-0.25*lsb)}
+ 300n {phase*(centre-0.25*lsb)} 301n {phase*(centre-16*lsb)}
+ 350n {phase*(centre-16*lsb)} 351n {phase*(centre+lsb)}
+ 400n {phase*(centre+lsb)} 401n {phase*(centre+16*lsb)}
+ 450n {phase*(centre+16*lsb)} 451n {phase*(centre-lsb)})

.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5

.control
set wr_singlescale
set wr_vecnames

* input capacitance at the start of the sweep, 16 mV below the nominal transition
ac lin 3 5meg 20meg
let cin = imag(i(vmeter_inp)/v(dutinp))/(2*pi*frequency)
wrdata comparator_cin.txt cin

* slow sweeps at two rates
save v(vsource) v(vp0) v(vf0) v(out) v(vdut)
tran 0.1n 3290n
wrdata comparator_sweep.txt v(vsource) v(vp0) v(vf0) v(out)
let half = 0.5*v(vdut)[0]
meas tran uptrip find v(vsource) when v(out)=$&half rise=2
meas tran downtrip find v(vsource) when v(out)=$&half fall=2
let middle = (uptrip + downtrip)/2
alterparam centre = $&middle
alterparam phase = 1
reset

* steps around the measured centre
save v(vsource) v(vf0) v(out) i(vdut) i(vmeter_inn) v(xdut.tail) v(vdut)
tran 0.05n 500n
wrdata comparator_steps.txt v(vsource) v(vf0) v(out) i(vdut) i(vmeter_inn) v(xdut.tail) v(vdut)
.endc
.end
