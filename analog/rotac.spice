* ROTAC converter top
.subckt rotac VDD VSS VIN VREF IBIAS TRIM3 TRIM2 TRIM1 TRIM0 PD D5 D4 D3 D2 D1 D0

* bias and weighting
xbias IBIAS PD icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 VDD VSS bias
xnetwork VIN VREF b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 VSS network

* bit slices, most significant first
xslice5 vp5 vf5 VSS TRIM3 TRIM2 TRIM1 TRIM0 hold clear icmp5 idly5 PD b5 g5 gd5 c5 VDD VSS slice
xslice4 vp4 vf4 b5 TRIM3 TRIM2 TRIM1 TRIM0 hold clear icmp4 idly4 PD b4 g4 gd4 c4 VDD VSS slice
xslice3 vp3 vf3 b4 TRIM3 TRIM2 TRIM1 TRIM0 hold clear icmp3 idly3 PD b3 g3 gd3 c3 VDD VSS slice
xslice2 vp2 vf2 b3 TRIM3 TRIM2 TRIM1 TRIM0 hold clear icmp2 idly2 PD b2 g2 gd2 c2 VDD VSS slice
xslice1 vp1 vf1 b2 TRIM3 TRIM2 TRIM1 TRIM0 hold clear icmp1 idly1 PD b1 g1 gd1 c1 VDD VSS slice
xslice0 vp0 vf0 b1 TRIM3 TRIM2 TRIM1 TRIM0 hold clear icmp0 idly0 PD b0 g0 gd0 c0 VDD VSS slice

* common hold and decoder
xhold g5 g4 g3 g2 g1 g0 gd5 gd4 gd3 gd2 gd1 gd0 c5 c4 c3 c2 c1 c0 hold clear IBIAS PD VDD VSS hold
xdecode c5 c4 c3 c2 c1 c0 D5 D4 D3 D2 D1 D0 VDD VSS decode

* estimated wire loads between slices
xwire_b5 b5 VSS cparasitic c=8f
xwire_b4 b4 VSS cparasitic c=7f
xwire_b3 b3 VSS cparasitic c=6f
xwire_b2 b2 VSS cparasitic c=5f
xwire_b1 b1 VSS cparasitic c=4f
xwire_b0 b0 VSS cparasitic c=2f
xwire_hold hold VSS cparasitic c=10f
xwire_clear clear VSS cparasitic c=10f
xwire_ibias IBIAS VSS cparasitic c=5f
xwire_c5 c5 VSS cparasitic c=3f
xwire_c4 c4 VSS cparasitic c=3f
xwire_c3 c3 VSS cparasitic c=3f
xwire_c2 c2 VSS cparasitic c=3f
xwire_c1 c1 VSS cparasitic c=3f
xwire_c0 c0 VSS cparasitic c=3f
.ends rotac
