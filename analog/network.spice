* ROTAC weighting networks
* First typed out by a sizing script that is not in the repository, then edited by hand; every
* value is now kept by hand in this file, and no script regenerates it.
.subckt network vin vref b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 vss

* divide a threshold from vref for each comparator
* Every comparator has its own divider and capacitor. On a shared node the input pairs of the
* comparators that swing at a carry kicked the threshold of the one still deciding by 6 to 8 mV.
* Each half is two resistors in parallel, which halves the ratio error at the same resistance.
xrvftop5a vref vf5 vss rppd w=1.0u l=192.200u $ vf = 0.448 vref, 18 uA with the pair
xrvftop5b vref vf5 vss rppd w=1.0u l=192.200u $ vf = 0.448 vref, 18 uA with the pair
xrvfbot5a vf5 vss vss rppd w=1.0u l=156.440u $ vf = 0.448 vref, 18 uA with the pair
xrvfbot5b vf5 vss vss rppd w=1.0u l=156.440u $ vf = 0.448 vref, 18 uA with the pair
xcvf5 vf5 vss cap_cmim w=26u l=26u $ 1 pF, 5 fC of kickback moves vf by 5 mV and returns with it
xrvftop4a vref vf4 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvftop4b vref vf4 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvfbot4a vf4 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xrvfbot4b vf4 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xcvf4 vf4 vss cap_cmim w=26u l=26u $ as for bit 5
xrvftop3a vref vf3 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvftop3b vref vf3 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvfbot3a vf3 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xrvfbot3b vf3 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xcvf3 vf3 vss cap_cmim w=26u l=26u $ as for bit 5
xrvftop2a vref vf2 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvftop2b vref vf2 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvfbot2a vf2 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xrvfbot2b vf2 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xcvf2 vf2 vss cap_cmim w=26u l=26u $ as for bit 5
xrvftop1a vref vf1 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvftop1b vref vf1 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvfbot1a vf1 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xrvfbot1b vf1 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xcvf1 vf1 vss cap_cmim w=26u l=26u $ as for bit 5
xrvftop0a vref vf0 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvftop0b vref vf0 vss rppd w=1.0u l=192.200u $ as for bit 5
xrvfbot0a vf0 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xrvfbot0b vf0 vss vss rppd w=1.0u l=156.440u $ as for bit 5
xcvf0 vf0 vss cap_cmim w=26u l=26u $ as for bit 5

* weight bit 5
xrvin5 vin vp5 vss rppd w=1.0u l=125.575u $ 0.44 at the pin, 0.4 from the source; 1 um for matching
xrpg5 vp5 vss vss rppd w=1.0u l=149.070u $ ground share; 1 um adds the kit capacitance that evens vp5 with the others
xrtr5 vp5 vref vss rppd w=0.5u l=145.390u $ offset leg, bit 5 trips at 0.5 V
xcwvp5 vp5 vss cparasitic c=3f $ route to the comparator

* weight bit 4 against bit 5
xrvin4 vin vp4 vss rppd w=1.0u l=125.575u $ 0.44 at the pin, 0.4 from the source; 1 um for matching
xrpg4 vp4 vss vss rppd w=0.5u l=152.200u $ ground share, 14.2 kohm at vp
xrs4_5 vp4 n4_5 vss rppd w=0.5u l=36.645u $ ladder R
xrl4_5 n4_5 d4_5 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp4_5 d4_5 b5 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn4_5 d4_5 b5 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn4_5 n4_5 vss cparasitic c=1f $ short local net
xcwd4_5 d4_5 vss cparasitic c=1f $ short local net
xrtr4 n4_5 vref vss rppd w=0.5u l=143.375u $ termination to vref, sets the offset
xrtg4 n4_5 vss vss rppd w=0.5u l=151.695u $ termination to ground, 2R with the vref share
xcwvp4 vp4 vss cparasitic c=3f $ route to the comparator

* weight bit 3 against bits 5 and 4
xrvin3 vin vp3 vss rppd w=1.0u l=125.575u $ 0.44 at the pin, 0.4 from the source; 1 um for matching
xrpg3 vp3 vss vss rppd w=0.5u l=152.200u $ ground share, 14.2 kohm at vp
xrs3_5 vp3 n3_5 vss rppd w=0.5u l=36.645u $ ladder R
xrl3_5 n3_5 d3_5 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp3_5 d3_5 b5 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn3_5 d3_5 b5 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn3_5 n3_5 vss cparasitic c=1f $ short local net
xcwd3_5 d3_5 vss cparasitic c=1f $ short local net
xrs3_4 n3_5 n3_4 vss rppd w=0.5u l=36.645u $ ladder R
xrl3_4 n3_4 d3_4 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp3_4 d3_4 b4 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn3_4 d3_4 b4 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn3_4 n3_4 vss cparasitic c=1f $ short local net
xcwd3_4 d3_4 vss cparasitic c=1f $ short local net
xrtr3 n3_4 vref vss rppd w=0.5u l=139.515u $ termination to vref, sets the offset
xrtg3 n3_4 vss vss rppd w=0.5u l=156.265u $ termination to ground, 2R with the vref share
xcwvp3 vp3 vss cparasitic c=3f $ route to the comparator

* weight bit 2 against bits 5 to 3
xrvin2 vin vp2 vss rppd w=1.0u l=125.575u $ 0.44 at the pin, 0.4 from the source; 1 um for matching
xrpg2 vp2 vss vss rppd w=0.5u l=152.200u $ ground share, 14.2 kohm at vp
xrs2_5 vp2 n2_5 vss rppd w=0.5u l=36.645u $ ladder R
xrl2_5 n2_5 d2_5 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp2_5 d2_5 b5 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn2_5 d2_5 b5 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn2_5 n2_5 vss cparasitic c=1f $ short local net
xcwd2_5 d2_5 vss cparasitic c=1f $ short local net
xrs2_4 n2_5 n2_4 vss rppd w=0.5u l=36.645u $ ladder R
xrl2_4 n2_4 d2_4 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp2_4 d2_4 b4 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn2_4 d2_4 b4 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn2_4 n2_4 vss cparasitic c=1f $ short local net
xcwd2_4 d2_4 vss cparasitic c=1f $ short local net
xrs2_3 n2_4 n2_3 vss rppd w=0.5u l=36.645u $ ladder R
xrl2_3 n2_3 d2_3 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp2_3 d2_3 b3 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn2_3 d2_3 b3 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn2_3 n2_3 vss cparasitic c=1f $ short local net
xcwd2_3 d2_3 vss cparasitic c=1f $ short local net
xrtr2 n2_3 vref vss rppd w=0.5u l=132.375u $ termination to vref, sets the offset
xrtg2 n2_3 vss vss rppd w=0.5u l=166.305u $ termination to ground, 2R with the vref share
xcwvp2 vp2 vss cparasitic c=3f $ route to the comparator

* weight bit 1 against bits 5 to 2
xrvin1 vin vp1 vss rppd w=1.0u l=125.575u $ 0.44 at the pin, 0.4 from the source; 1 um for matching
xrpg1 vp1 vss vss rppd w=0.5u l=152.200u $ ground share, 14.2 kohm at vp
xrs1_5 vp1 n1_5 vss rppd w=0.5u l=36.645u $ ladder R
xrl1_5 n1_5 d1_5 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp1_5 d1_5 b5 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn1_5 d1_5 b5 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn1_5 n1_5 vss cparasitic c=1f $ short local net
xcwd1_5 d1_5 vss cparasitic c=1f $ short local net
xrs1_4 n1_5 n1_4 vss rppd w=0.5u l=36.645u $ ladder R
xrl1_4 n1_4 d1_4 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp1_4 d1_4 b4 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn1_4 d1_4 b4 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn1_4 n1_4 vss cparasitic c=1f $ short local net
xcwd1_4 d1_4 vss cparasitic c=1f $ short local net
xrs1_3 n1_4 n1_3 vss rppd w=0.5u l=36.645u $ ladder R
xrl1_3 n1_3 d1_3 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp1_3 d1_3 b3 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn1_3 d1_3 b3 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn1_3 n1_3 vss cparasitic c=1f $ short local net
xcwd1_3 d1_3 vss cparasitic c=1f $ short local net
xrs1_2 n1_3 n1_2 vss rppd w=0.5u l=36.645u $ ladder R
xrl1_2 n1_2 d1_2 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp1_2 d1_2 b2 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn1_2 d1_2 b2 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn1_2 n1_2 vss cparasitic c=1f $ short local net
xcwd1_2 d1_2 vss cparasitic c=1f $ short local net
xrtr1 n1_2 vref vss rppd w=0.5u l=120.055u $ termination to vref, sets the offset
xrtg1 n1_2 vss vss rppd w=0.5u l=190.890u $ termination to ground, 2R with the vref share
xcwvp1 vp1 vss cparasitic c=3f $ route to the comparator

* weight bit 0 against bits 5 to 1
xrvin0 vin vp0 vss rppd w=1.0u l=125.575u $ 0.44 at the pin, 0.4 from the source; 1 um for matching
xrpg0 vp0 vss vss rppd w=0.5u l=152.200u $ ground share, 14.2 kohm at vp
xrs0_5 vp0 n0_5 vss rppd w=0.5u l=36.645u $ ladder R
xrl0_5 n0_5 d0_5 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp0_5 d0_5 b5 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn0_5 d0_5 b5 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn0_5 n0_5 vss cparasitic c=1f $ short local net
xcwd0_5 d0_5 vss cparasitic c=1f $ short local net
xrs0_4 n0_5 n0_4 vss rppd w=0.5u l=36.645u $ ladder R
xrl0_4 n0_4 d0_4 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp0_4 d0_4 b4 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn0_4 d0_4 b4 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn0_4 n0_4 vss cparasitic c=1f $ short local net
xcwd0_4 d0_4 vss cparasitic c=1f $ short local net
xrs0_3 n0_4 n0_3 vss rppd w=0.5u l=36.645u $ ladder R
xrl0_3 n0_3 d0_3 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp0_3 d0_3 b3 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn0_3 d0_3 b3 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn0_3 n0_3 vss cparasitic c=1f $ short local net
xcwd0_3 d0_3 vss cparasitic c=1f $ short local net
xrs0_2 n0_3 n0_2 vss rppd w=0.5u l=36.645u $ ladder R
xrl0_2 n0_2 d0_2 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp0_2 d0_2 b2 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn0_2 d0_2 b2 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn0_2 n0_2 vss cparasitic c=1f $ short local net
xcwd0_2 d0_2 vss cparasitic c=1f $ short local net
xrs0_1 n0_2 n0_1 vss rppd w=0.5u l=36.645u $ ladder R
xrl0_1 n0_1 d0_1 vss rppd w=0.5u l=72.860u $ 2R less the mean switch resistance
xmp0_1 d0_1 b1 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ 374 ohm, within 80 ohm of the nmos at every corner
xmn0_1 d0_1 b1 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.480u pd=4.480u $ 349 ohm at full vdd drive
xcwn0_1 n0_1 vss cparasitic c=1f $ short local net
xcwd0_1 d0_1 vss cparasitic c=1f $ short local net
xrtr0 n0_1 vref vss rppd w=0.5u l=101.230u $ termination to vref, sets the offset
xrtg0 n0_1 vss vss rppd w=0.5u l=270.715u $ termination to ground, 2R with the vref share
xcwvp0 vp0 vss cparasitic c=3f $ route to the comparator

* balance the code-dependent pin current
* Each balance driver takes its gate from a leg driver output, so both of its devices see 0.8 V of drive and track over corners.
* Bits 5 to 3 ramp their balance current through an RC of about 1 ns, close to the network nodes. A stepped balance lifts the pin by 15 mV for a nanosecond after bit 5 rises.
xmpb5 bd5 d4_5 vref vref sg13_lv_pmos w=10.3u l=0.13u ng=4 as=3.5020p ad=3.5020p ps=23.320u pd=23.320u $ sized with the leg it drives
xmnb5 bd5 d4_5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.3600p ad=1.3600p ps=9.360u pd=9.360u $ equal to the pmos at 0.8 V drive
xrb5a bd5 bx5 vss rppd w=0.5u l=29.035u $ with b5b, the bit 5 step in network pin current
xrb5b bx5 vin vss rppd w=0.5u l=37.010u $ sets the 1 ns ramp with cb5
xcb5 bx5 vss cap_cmim w=8.9u l=8.9u $ 120 fF, 1 ns ramp
xcwbx5 bx5 vss cparasitic c=1f $ short local net
xcwbd5 bd5 vss cparasitic c=1f $ short local net
xmpb4 bd4 d3_4 vref vref sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7000p ad=1.7000p ps=11.360u pd=11.360u $ sized with the leg it drives
xmnb4 bd4 d3_4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6800p ad=0.6800p ps=4.680u pd=4.680u $ equal to the pmos at 0.8 V drive
xrb4a bd4 bx4 vss rppd w=0.5u l=32.620u $ with b4b, the bit 4 step in network pin current
xrb4b bx4 vin vss rppd w=0.5u l=133.320u $ sets the 1 ns ramp with cb4
xcb4 bx4 vss cap_cmim w=7.0u l=7.0u $ 75 fF, 1 ns ramp
xcwbx4 bx4 vss cparasitic c=1f $ short local net
xcwbd4 bd4 vss cparasitic c=1f $ short local net
xmpb3 bd3 d2_3 vref vref sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.8500p ad=0.8500p ps=5.680u pd=5.680u $ sized with the leg it drives
xmnb3 bd3 d2_3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ equal to the pmos at 0.8 V drive
xrb3a bd3 bx3 vss rppd w=0.5u l=27.910u $ with b3b, the bit 3 step in network pin current
xrb3b bx3 vin vss rppd w=0.5u l=415.290u $ sets the 1 ns ramp with cb3
xcb3 bx3 vss cap_cmim w=7.0u l=7.0u $ 75 fF, 1 ns ramp
xcwbx3 bx3 vss cparasitic c=1f $ short local net
xcwbd3 bd3 vss cparasitic c=1f $ short local net
* Tees stand in for the 0.68 and 2.6 Mohm single legs that bits 2 and 1 would need.
xmpb2 bd2 d1_2 vref vref sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.8500p ad=0.8500p ps=5.680u pd=5.680u $ sized with the leg it drives
xmnb2 bd2 d1_2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ equal to the pmos at 0.8 V drive
xrta2 bd2 t2 vss rppd w=0.5u l=295.110u $ tee arm
xrtb2 t2 vss vss rppd w=0.5u l=119.220u $ tee shunt sets the transfer
xrtc2 t2 vin vss rppd w=0.5u l=295.110u $ tee arm
xcwt2 t2 vss cparasitic c=1f $ short local net
xcwbd2 bd2 vss cparasitic c=1f $ short local net
xmpb1 bd1 d0_1 vref vref sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.8500p ad=0.8500p ps=5.680u pd=5.680u $ sized with the leg it drives
xmnb1 bd1 d0_1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ equal to the pmos at 0.8 V drive
xrta1 bd1 t1 vss rppd w=0.5u l=295.110u $ tee arm
xrtb1 t1 vss vss rppd w=0.5u l=18.735u $ tee shunt sets the transfer
xrtc1 t1 vin vss rppd w=0.5u l=295.110u $ tee arm
xcwt1 t1 vss cparasitic c=1f $ short local net
xcwbd1 bd1 vss cparasitic c=1f $ short local net

* load the long nets
xcwvin vin vss cparasitic c=10f $ runs past all six networks
xcwvref vref vss cparasitic c=10f $ runs past every driver

.ends network
