* ROTAC threshold-setting part

.include fixture_supplies.spice

* networks, bias tree and comparators, wired as in the converter top
* The comparators and cleanup gates here are the schematic's, not the drawn slice's.
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias
xnetwork vin vref b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 0 network
xcompare5 vp5 vf5 b5 icmp5 pd vdd 0 comparator
xcompare4 vp4 vf4 b4 icmp4 pd vdd 0 comparator
xcompare3 vp3 vf3 b3 icmp3 pd vdd 0 comparator
xcompare2 vp2 vf2 b2 icmp2 pd vdd 0 comparator
xcompare1 vp1 vf1 b1 icmp1 pd vdd 0 comparator
xcompare0 vp0 vf0 b0 icmp0 pd vdd 0 comparator

* cleanup gates as the comparators' loads, their latches closed on low delayed bits
xclean5 b5 0 0 0 g5 c5 pd vdd 0 cleanup
xclean4 b4 b5 0 0 g4 c4 pd vdd 0 cleanup
xclean3 b3 b4 0 0 g3 c3 pd vdd 0 cleanup
xclean2 b2 b3 0 0 g2 c2 pd vdd 0 cleanup
xclean1 b1 b2 0 0 g1 c1 pd vdd 0 cleanup
xclean0 b0 b1 0 0 g0 c0 pd vdd 0 cleanup

* estimated wire loads, as in the top, and the delay and hold inputs on each gray bit
xwire_b5 b5 0 cparasitic c=8f
xwire_b4 b4 0 cparasitic c=7f
xwire_b3 b3 0 cparasitic c=6f
xwire_b2 b2 0 cparasitic c=5f
xwire_b1 b1 0 cparasitic c=4f
xwire_b0 b0 0 cparasitic c=2f
xwire_g5 g5 0 cparasitic c=5f
xwire_g4 g4 0 cparasitic c=5f
xwire_g3 g3 0 cparasitic c=5f
xwire_g2 g2 0 cparasitic c=5f
xwire_g1 g1 0 cparasitic c=5f
xwire_g0 g0 0 cparasitic c=5f
