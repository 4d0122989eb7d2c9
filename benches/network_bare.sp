ROTAC network time constants and carries with capacitor loads
.param trimcode=8
.param lsb={(vinhi-vinlo)/64}
.include fixture_supplies.spice

* networks loaded by 37 fF in place of each comparator input
xnetwork vin vref b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 0 network
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias
xcin5 vp5 0 cap_cmim w=5u l=5u
xcref5 vf5 0 cap_cmim w=5u l=5u
xcin4 vp4 0 cap_cmim w=5u l=5u
xcref4 vf4 0 cap_cmim w=5u l=5u
xcin3 vp3 0 cap_cmim w=5u l=5u
xcref3 vf3 0 cap_cmim w=5u l=5u
xcin2 vp2 0 cap_cmim w=5u l=5u
xcref2 vf2 0 cap_cmim w=5u l=5u
xcin1 vp1 0 cap_cmim w=5u l=5u
xcref1 vf1 0 cap_cmim w=5u l=5u
xcin0 vp0 0 cap_cmim w=5u l=5u
xcref0 vf0 0 cap_cmim w=5u l=5u

* drive the legs through kit buffers
* Bit 5 switches alone at 100 ns and the input steps by 2 LSB at 300 ns, for the time constants.
* From 500 ns the carries 16, 32 and 48 follow, rising then falling, 200 ns apart, each with the
* upper bit first and the bits below 5 ns later, as their comparators answer in the converter.
xb5 b5 b5_level vbench 0 sg13g2_buf_2
xb4 b4 b4_level vbench 0 sg13g2_buf_2
xb3 b3 b3_level vbench 0 sg13g2_buf_2
xb2 b2 b2_level vbench 0 sg13g2_buf_2
xb1 b1 b1_level vbench 0 sg13g2_buf_2
vb5_level b5_level 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 900n 0 901n {vdd} 1100n {vdd} 1101n 0 1250n 0 1251n {vdd})
vb4_level b4_level 0 pwl(0 0 500n 0 501n {vdd} 700n {vdd} 701n 0 850n 0 851n {vdd} 905n {vdd} 906n 0 1105n 0 1106n {vdd}
+ 1250n {vdd} 1251n 0 1300n 0 1301n {vdd} 1500n {vdd} 1501n 0)
vb3_level b3_level 0 pwl(0 0 450n 0 451n {vdd} 505n {vdd} 506n 0 705n 0 706n {vdd} 905n {vdd} 906n 0 1105n 0 1106n {vdd}
+ 1305n {vdd} 1306n 0 1505n 0 1506n {vdd})
vb2_level b2_level 0 pwl(0 0 450n 0 451n {vdd} 505n {vdd} 506n 0 705n 0 706n {vdd} 905n {vdd} 906n 0 1105n 0 1106n {vdd}
+ 1305n {vdd} 1306n 0 1505n 0 1506n {vdd})
vb1_level b1_level 0 pwl(0 0 450n 0 451n {vdd} 505n {vdd} 506n 0 705n 0 706n {vdd} 905n {vdd} 906n 0 1105n 0 1106n {vdd}
+ 1305n {vdd} 1306n 0 1505n 0 1506n {vdd})

* hold the input 0.35 LSB past each carry's transition
vsource vsource 0 pwl(0 {vinlo+20*lsb} 300n {vinlo+20*lsb} 301n {vinlo+22*lsb} 450n {vinlo+22*lsb} 451n {vinlo+16.35*lsb}
+ 650n {vinlo+16.35*lsb} 651n {vinlo+15.65*lsb} 850n {vinlo+15.65*lsb} 851n {vinlo+32.35*lsb}
+ 1050n {vinlo+32.35*lsb} 1051n {vinlo+31.65*lsb} 1250n {vinlo+31.65*lsb} 1251n {vinlo+48.35*lsb}
+ 1450n {vinlo+48.35*lsb} 1451n {vinlo+47.65*lsb})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(b5) v(b4) v(b3) v(vsource) v(vp5) v(vp4) v(vp3) v(vp2) v(vp1) v(vp0)
+ v(vf5) v(vf4) v(vf3) v(vf2) v(vf1) v(vf0) v(vin)
tran 0.1n 1700n
wrdata network.txt v(b5) v(b4) v(b3) v(vsource) v(vp5) v(vp4) v(vp3) v(vp2) v(vp1) v(vp0)
+ v(vf5) v(vf4) v(vf3) v(vf2) v(vf1) v(vf0) v(vin)
.endc
.end
