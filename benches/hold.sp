ROTAC common hold

* supplies: the hold alone on vdd, bench parts on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xpd pd pd_level vbench 0 sg13g2_buf_1

* bias line from the bias tree, its source as in the converter
vbias_supply vbias_supply 0 {vdd}
ibias_source vbias_supply ibias {ibias}
rbias_source vbias_supply ibias 10meg
xbias ibias pd vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench 0 bias

* hold under test, loaded by the six cleanup latches and the bias line's wire
xdut g5 g4 g3 g2 g1 g0 gd5 gd4 gd3 gd2 gd1 gd0 c5 c4 c3 c2 c1 c0 hold clear ibias pd vdd 0 hold
xload5 0 0 gd5 hold c5g c5 clear vdd 0 cleanup
xload4 0 0 gd4 hold c4g c4 clear vdd 0 cleanup
xload3 0 0 gd3 hold c3g c3 clear vdd 0 cleanup
xload2 0 0 gd2 hold c2g c2 clear vdd 0 cleanup
xload1 0 0 gd1 hold c1g c1 clear vdd 0 cleanup
xload0 0 0 gd0 hold c0g c0 clear vdd 0 cleanup

* gray bits and their delayed copies through kit buffers
xg5 g5 g5_level vbench 0 sg13g2_buf_1
xg4 g4 g4_level vbench 0 sg13g2_buf_1
xg3 g3 g3_level vbench 0 sg13g2_buf_1
xg2 g2 g2_level vbench 0 sg13g2_buf_1
xg1 g1 g1_level vbench 0 sg13g2_buf_1
xg0 g0 g0_level vbench 0 sg13g2_buf_1
xgd5 gd5 gd5_level vbench 0 sg13g2_buf_1
xgd4 gd4 gd4_level vbench 0 sg13g2_buf_1
xgd3 gd3 gd3_level vbench 0 sg13g2_buf_1
xgd2 gd2 gd2_level vbench 0 sg13g2_buf_1
xgd1 gd1 gd1_level vbench 0 sg13g2_buf_1
xgd0 gd0 gd0_level vbench 0 sg13g2_buf_1

* single events up to 1000 ns
* 100 ns: a lone edge of G0, its copy 5 ns later, released once the agreement has lasted the arm time.
* 150 ns: G0 back, its copy 5 ns later.
* 200 ns: a lone edge of G1, its copy 5 ns later, released after the quiet time; 250 ns: G1 back.
* 300 ns: the step from code 0 to 30.75, which passes 31. G0 glitches for 0.5 ns and every bit
* agrees for 0.2 ns, as between the first ripple stages once the hold has risen, then glitches on
* G1 to G3 by 5.6 ns, G4 settles at 305.6 ns and its copy follows 12 ns later, the last stage turns
* G0 at 318.8 ns.
* 400 to 493 ns: codes of the 200 kHz triangle every 31 ns, each copy 24 ns later.
* 560 to 600 ns: power-down while G3 differs from its copy, then the wake-up timer runs.
* 880 ns: G5 differs from its copy for 110 ns, so only the release limit lets the latches follow.
vg5_steps g5_steps 0 pwl(0 0 880n 0 880.1n {vdd} 994n {vdd} 994.1n 0)
vg4_steps g4_steps 0 pwl(0 0 305.6n 0 305.7n {vdd} 360n {vdd} 360.1n 0)
vg3_steps g3_steps 0 pwl(0 0 303n 0 303.1n {vdd} 305.6n {vdd} 305.7n 0 570n 0 570.1n {vdd} 700n {vdd} 700.1n 0)
vg2_steps g2_steps 0 pwl(0 0 301.5n 0 301.6n {vdd} 303n {vdd} 303.1n 0 493n 0 493.1n {vdd} 540n {vdd} 540.1n 0)
vg1_steps g1_steps 0 pwl(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 300.7n 0 300.8n {vdd} 301.5n {vdd} 301.6n 0 431n 0 431.1n {vdd} 540n {vdd} 540.1n 0)
vg0_steps g0_steps 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 300n 0 300.1n {vdd} 300.5n {vdd} 300.6n 0 318.8n 0 318.9n {vdd} 360n {vdd} 360.1n 0
+ 400n 0 400.1n {vdd} 462n {vdd} 462.1n 0)
vgd5_steps gd5_steps 0 pwl(0 0 990n 0 990.1n {vdd} 999n {vdd} 999.1n 0)
vgd4_steps gd4_steps 0 pwl(0 0 317.6n 0 317.7n {vdd} 372n {vdd} 372.1n 0)
vgd3_steps gd3_steps 0 pwl(0 0 650n 0 650.1n {vdd} 712n {vdd} 712.1n 0)
vgd2_steps gd2_steps 0 pwl(0 0 517n 0 517.1n {vdd} 552n {vdd} 552.1n 0)
vgd1_steps gd1_steps 0 pwl(0 0 205n 0 205.1n {vdd} 255n {vdd} 255.1n 0 455n 0 455.1n {vdd} 552n {vdd} 552.1n 0)
vgd0_steps gd0_steps 0 pwl(0 0 105n 0 105.1n {vdd} 155n {vdd} 155.1n 0 330.8n 0 330.9n {vdd} 372n {vdd} 372.1n 0
+ 424n 0 424.1n {vdd} 486n {vdd} 486.1n 0)
vpd pd_level 0 pwl(0 0 560n 0 561n {vdd} 600n {vdd} 601n 0)

* a 1 us full-scale ramp from 1000 ns: a Gray count every 15.625 ns, each copy 20 ns later, so some
* bit always differs
vg0_ramp g0_level g0_steps pulse(0 {vdd} 1015.625n 0.1n 0.1n 31.15n 62.5n)
vg1_ramp g1_level g1_steps pulse(0 {vdd} 1031.25n 0.1n 0.1n 62.4n 125n)
vg2_ramp g2_level g2_steps pulse(0 {vdd} 1062.5n 0.1n 0.1n 124.9n 250n)
vg3_ramp g3_level g3_steps pulse(0 {vdd} 1125n 0.1n 0.1n 249.9n 500n)
vg4_ramp g4_level g4_steps pulse(0 {vdd} 1250n 0.1n 0.1n 499.9n 1000n)
vg5_ramp g5_level g5_steps pulse(0 {vdd} 1500n 0.1n 0.1n 999.9n 2000n)
vgd0_ramp gd0_level gd0_steps pulse(0 {vdd} 1035.625n 0.1n 0.1n 31.15n 62.5n)
vgd1_ramp gd1_level gd1_steps pulse(0 {vdd} 1051.25n 0.1n 0.1n 62.4n 125n)
vgd2_ramp gd2_level gd2_steps pulse(0 {vdd} 1082.5n 0.1n 0.1n 124.9n 250n)
vgd3_ramp gd3_level gd3_steps pulse(0 {vdd} 1145n 0.1n 0.1n 249.9n 500n)
vgd4_ramp gd4_level gd4_steps pulse(0 {vdd} 1270n 0.1n 0.1n 499.9n 1000n)
vgd5_ramp gd5_level gd5_steps pulse(0 {vdd} 1520n 0.1n 0.1n 999.9n 2000n)

.control
set wr_singlescale
set wr_vecnames
save v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(gd0) v(gd1) v(gd2) v(gd3) v(gd4) v(gd5) v(hold) v(clear) v(pd) v(xdut.started) v(xdut.armed) v(xdut.lone) vdd#branch
tran 0.1n 2050n
let idd = 0 - i(vdd)
wrdata hold.txt v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(gd0) v(gd1) v(gd2) v(gd3) v(gd4) v(gd5) v(hold) v(clear) v(pd) v(xdut.started) v(xdut.armed) v(xdut.lone) idd
.endc
.end
