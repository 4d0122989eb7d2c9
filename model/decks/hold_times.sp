ROTAC hold timing: lone edges and the release limit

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

* a lone edge of G0 at 100 ns and back at 150 ns, then of G1 at 200 ns and back at 250 ns, each copy 5 ns later
* 300 ns: G5 differs from its copy for 150 ns, so only the release limit lets the latches follow
vg5_steps g5_level 0 pwl(0 0 300n 0 300.1n {vdd} 455n {vdd} 455.1n 0)
vg4_steps g4_level 0 0
vg3_steps g3_level 0 0
vg2_steps g2_level 0 0
vg1_steps g1_level 0 pwl(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0)
vg0_steps g0_level 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)
vgd5_steps gd5_level 0 pwl(0 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0)
vgd4_steps gd4_level 0 0
vgd3_steps gd3_level 0 0
vgd2_steps gd2_level 0 0
vgd1_steps gd1_level 0 pwl(0 0 205n 0 205.1n {vdd} 255n {vdd} 255.1n 0)
vgd0_steps gd0_level 0 pwl(0 0 105n 0 105.1n {vdd} 155n {vdd} 155.1n 0)
vpd pd_level 0 0

.control
set wr_singlescale
set wr_vecnames
save v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(gd0) v(gd1) v(gd2) v(gd3) v(gd4) v(gd5) v(hold) v(xdut.started) v(xdut.armed)
tran 0.1n 500n
wrdata hold_times.txt v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(gd0) v(gd1) v(gd2) v(gd3) v(gd4) v(gd5) v(hold) v(xdut.started) v(xdut.armed)
.endc
.end
