ROTAC comparator noise at its threshold
.param lsb={(vinhi-vinlo)/64}
.param nominal={vinlo+33*lsb}
.param window=0.016
* pass the search range to the control section
* Their names must differ from every node, which the sweep's plot would find first.
.csparam search_low={nominal-window}
.csparam search_high={nominal+window}
.csparam supply={vdd}
* a threshold already measured elsewhere, in source volts; 0 finds it here
.csparam known=0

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

* comparator under test on its own supply
xdut vp0 vf0 out icmp0 pd vdut 0 comparator

* the other five comparators, each with a gate as its load
xcompare5 vp5 vf5 out5 icmp5 pd vdd 0 comparator
xcompare4 vp4 vf4 out4 icmp4 pd vdd 0 comparator
xcompare3 vp3 vf3 out3 icmp3 pd vdd 0 comparator
xcompare2 vp2 vf2 out2 icmp2 pd vdd 0 comparator
xcompare1 vp1 vf1 out1 icmp1 pd vdd 0 comparator
xload5 load5 out5 vbench 0 sg13g2_inv_1
xload4 load4 out4 vbench 0 sg13g2_inv_1
xload3 load3 out3 vbench 0 sg13g2_inv_1
xload2 load2 out2 vbench 0 sg13g2_inv_1
xload1 load1 out1 vbench 0 sg13g2_inv_1

* output load: the leg drivers of five networks and two cleanup gates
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
* The source resistance stands for the driver, so it is made noiseless and the figure holds the converter's noise alone.
rsource vsource vin {rsrc} noisy=0
vsource vsource 0 dc {nominal} ac 1

.control
set wr_singlescale
set wr_vecnames
set filetype=binary

* find the threshold between the two trips, unless it is given
* At ss_cold the operating point at the top of the range fails to converge, so a caller that has
* measured the trips passes their midpoint instead.
if known > 0
  let threshold = known
else
  let half = 0.5*supply
  dc vsource $&search_low $&search_high 0.05m
  meas dc uptrip find v(vsource) when v(out)=$&half rise=1
  * A measure lands in its own sweep's plot, so the first trip is kept in a variable.
  set rising = $&uptrip
  dc vsource $&search_high $&search_low -0.05m
  meas dc downtrip find v(vsource) when v(out)=$&half fall=1
  let threshold = ($rising + downtrip)/2
end
alter vsource dc = $&threshold
print threshold

* measure the gain from the source to the preamplifier output
* The threshold lies half the hysteresis inside each trip, where the output is settled low and the steering
* switch that closes the hysteresis loop barely conducts. Nearer a trip the loop widens the band (tt, 0.1 mV
* below the rising trip: 117 MHz against 71 MHz), so the rms here is the quiet-bias figure.
ac dec 20 1k 100g
let gain = mag(v(xdut.loadp) - v(xdut.loadn))
wrdata noise_gain.txt gain

* write the output noise with each device's share
* The spectra are the plot before the integrated noise, which the noise command leaves current.
noise v(xdut.loadp, xdut.loadn) vsource dec 20 1k 100g 1
setplot previous
write noise_spectra.raw all
.endc
.end
