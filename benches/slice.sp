ROTAC bit slice hysteresis behind its weighting network
.param lsb={(vinhi-vinlo)/64}
.param centre={vinlo+32*lsb}
.include fixture_supplies.spice
.include ../analog/bias.spice
.include ../analog/network.spice
.include ../analog/hold.spice
.include ../analog/decode.spice

* slice under test in the bit 5 position
* Bits 5 and 4 read the lowest hysteresis of the six on the threshold-setting part, within 0.1 mV
* of each other. Bit 5 is swept because its B output also carries the heaviest load, the leg drivers
* of all five lower networks and their balance legs, whose pin current steps through the source.
xdut vp5 vf5 0 trim3 trim2 trim1 trim0 low low icmp5 idly5 pd b g gd c vdd 0 slice

* bias tree and the schematic network
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias
xnetwork vin vref b b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 0 network

* park the unused bias lines
rcmp0 vdd icmp0 100k $ holds each idle 5 uA sink in saturation, as a comparator's diode would
rcmp1 vdd icmp1 100k $ as rcmp0
rcmp2 vdd icmp2 100k $ as rcmp0
rcmp3 vdd icmp3 100k $ as rcmp0
rcmp4 vdd icmp4 100k $ as rcmp0
rdly0 vdd idly0 100k $ as rcmp0
rdly1 vdd idly1 100k $ as rcmp0
rdly2 vdd idly2 100k $ as rcmp0
rdly3 vdd idly3 100k $ as rcmp0
rdly4 vdd idly4 100k $ as rcmp0

* hold the lower bits high, as at code 31
* In the converter bits 4 to 1 fall just after bit 5 rises, so no fixed state is exact for both
* sweeps. Held high, the trips read about 0.3 mV closer together than held low and agree with the
* bit 5 figure of the threshold-setting part, so the smaller hysteresis is the one judged.
vlow_level low_level 0 0
vhigh_level high_level 0 {vdd}
xb4 b4 high_level vbench 0 sg13g2_buf_2 $ holds the line as firmly as a comparator's output stage
xb3 b3 high_level vbench 0 sg13g2_buf_2 $ as xb4
xb2 b2 high_level vbench 0 sg13g2_buf_2 $ as xb4
xb1 b1 high_level vbench 0 sg13g2_buf_2 $ as xb4

* trim code 8, hold and clear low
xtrim3 trim3 high_level vbench 0 sg13g2_buf_1 $ a logic driver, as in the converter's fixture
xtrim2 trim2 low_level vbench 0 sg13g2_buf_1 $ as xtrim3
xtrim1 trim1 low_level vbench 0 sg13g2_buf_1 $ as xtrim3
xtrim0 trim0 low_level vbench 0 sg13g2_buf_1 $ as xtrim3
xlow low low_level vbench 0 sg13g2_buf_1 $ stands for the common hold, which keeps hold and clear low while it runs

* load B with the next slice's gray gate and the wire
xnext b4 b nextgray vdd 0 gray_input $ slice 4 takes bit 5 as its bup
xwire_b b 0 cparasitic c=8f $ as xwire_b5 in the top

* load G, GD and C with the common hold's compare gates
xhold_input g gd differ vdd 0 hold_compare $ as xcompare5 in the hold
xhold_change gd c changed vdd 0 hold_compare $ as xchange5 in the hold

* load C with two decoder inputs and the wire
xfirst5 c 0 first5 vdd 0 decode_xor $ as in the decoder
xfirst54 c 0 first54 vdd 0 decode_xor $ as in the decoder, with c4 held low
xwire_c c 0 cparasitic c=3f $ as xwire_c5 in the top

* the gray-forming half of the cleanup gate, which is all that its bup input sees
.subckt gray_input b bup g vdd vss
xnorp1 normid b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in the cleanup gate
xnorp2 nor bup normid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in the cleanup gate
xnorn1 nor b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in the cleanup gate
xnorn2 nor bup vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in the cleanup gate
xaoip1 aoimid b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in the cleanup gate
xaoip2 aoimid bup vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in the cleanup gate
xaoip3 g nor aoimid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in the cleanup gate
xaoin1 g bup aoin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in the cleanup gate
xaoin2 aoin b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in the cleanup gate
xaoin3 g nor vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in the cleanup gate
xcw1 nor vss cparasitic c=1f $ as in the cleanup gate
xcw2 g vss cparasitic c=3f $ as in the cleanup gate
.ends gray_input

* sweep across the code 32 transition
* The input is swept from 20 mV below to 14 mV above the transition, at 80 uV/ns and then at
* 160 uV/ns, so the trips can be taken back to zero rate; the window leans low because the slow
* corners move the transition down by up to 14 mV. The run starts at the low end of the range,
* where the operating point is found, and steps to the window.
vsource vsource 0 pwl(0n {vinlo} 100n {vinlo} 102n {centre-20m} 162n {centre-20m}
+ 587n {centre+14m} 1012n {centre-20m} 1224.5n {centre+14m} 1437n {centre-20m})
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vsource) v(b)
tran 0.5n 1437n
wrdata slice.txt v(vsource) v(b)
.endc
.end
