ROTAC network time constants
.param lsb={(vinhi-vinlo)/64}
.include ../../benches/fixture_supplies.spice

* networks loaded by the six comparators
xnetwork vin vref b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 0 network
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias
xcompare5 vp5 vf5 raw5 icmp5 pd vdd 0 comparator
xcompare4 vp4 vf4 raw4 icmp4 pd vdd 0 comparator
xcompare3 vp3 vf3 raw3 icmp3 pd vdd 0 comparator
xcompare2 vp2 vf2 raw2 icmp2 pd vdd 0 comparator
xcompare1 vp1 vf1 raw1 icmp1 pd vdd 0 comparator
xcompare0 vp0 vf0 raw0 icmp0 pd vdd 0 comparator

* drive the legs through kit buffers
* Bit 5 switches alone at 100 ns and the input steps by 2 LSB at 300 ns.
xb5 b5 b5_level vbench 0 sg13g2_buf_2
xb4 b4 low vbench 0 sg13g2_buf_2
xb3 b3 low vbench 0 sg13g2_buf_2
xb2 b2 low vbench 0 sg13g2_buf_2
xb1 b1 low vbench 0 sg13g2_buf_2
vlow low 0 0
vb5_level b5_level 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0)
vsource vsource 0 pwl(0 {vinlo+20*lsb} 300n {vinlo+20*lsb} 301n {vinlo+22*lsb})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(b5) v(vsource) v(vp5) v(vp4) v(vp3) v(vp2) v(vp1) v(vp0)
tran 0.1n 450n
wrdata network_tau.txt v(b5) v(vsource) v(vp5) v(vp4) v(vp3) v(vp2) v(vp1) v(vp0)
.endc
.end
