ROTAC network time constants
.param trimcode=8
.include fixture_supplies.spice

* network under test, loaded by the comparators of six slices
xnetwork vin vref b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf 0 network
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias
xslice5 vp5 vf 0 0 0 0 0 0 icmp5 idly5 pd b5s g5 gd5 c5 vdd 0 slice
xslice4 vp4 vf 0 0 0 0 0 0 icmp4 idly4 pd b4s g4 gd4 c4 vdd 0 slice
xslice3 vp3 vf 0 0 0 0 0 0 icmp3 idly3 pd b3s g3 gd3 c3 vdd 0 slice
xslice2 vp2 vf 0 0 0 0 0 0 icmp2 idly2 pd b2s g2 gd2 c2 vdd 0 slice
xslice1 vp1 vf 0 0 0 0 0 0 icmp1 idly1 pd b1s g1 gd1 c1 vdd 0 slice
xslice0 vp0 vf 0 0 0 0 0 0 icmp0 idly0 pd b0s g0 gd0 c0 vdd 0 slice

* bit 5 leg switched through kit buffers at 100 ns, the input stepped by 2 LSB at 300 ns
vb5_level b5_level 0 pwl(0 0 100n 0 101n {vdd})
xb5 b5 b5_level vbench 0 sg13g2_buf_2
vlow_level low_level 0 0
xb4 b4 low_level vbench 0 sg13g2_buf_2
xb3 b3 low_level vbench 0 sg13g2_buf_2
xb2 b2 low_level vbench 0 sg13g2_buf_2
xb1 b1 low_level vbench 0 sg13g2_buf_2
vsource vsource 0 pwl(0 {vinlo+20*(vinhi-vinlo)/64} 300n {vinlo+20*(vinhi-vinlo)/64} 301n {vinlo+22*(vinhi-vinlo)/64})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(b5) v(vsource) v(vp5) v(vp4) v(vp3) v(vp2) v(vp1) v(vp0)
tran 0.1n 500n
wrdata network.txt v(b5) v(vsource) v(vp5) v(vp4) v(vp3) v(vp2) v(vp1) v(vp0)
.endc
.end
