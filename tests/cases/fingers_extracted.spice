* two devices and a resistor, written in the form Magic extracts them
.subckt pair in out bias vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=1u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.5u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=2u l=0.13u pre_layout=0
X4 out bias vdd vdd sg13_lv_pmos ad=0.3p pd=3u as=0.3p ps=3u w=4u l=1u ng=2 pre_layout=0
X5 vdd bias out vdd sg13_lv_pmos ad=0.15p pd=1.5u as=0.15p ps=1.5u w=2u l=1u pre_layout=0
X6 bias out vss rppd l=1.4u w=2u b=0
C0 out vss 1.5e-15
.ends
