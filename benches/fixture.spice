* ROTAC bench fixture

.include fixture_supplies.spice

* trim code through kit buffers
vtrim3_level trim3_level 0 {vdd*(floor(trimcode/8)-2*floor(trimcode/16))}
vtrim2_level trim2_level 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vtrim1_level trim1_level 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vtrim0_level trim0_level 0 {vdd*(trimcode-2*floor(trimcode/2))}
xtrim3 trim3 trim3_level vbench 0 sg13g2_buf_1
xtrim2 trim2 trim2_level vbench 0 sg13g2_buf_1
xtrim1 trim1 trim1_level vbench 0 sg13g2_buf_1
xtrim0 trim0 trim0_level vbench 0 sg13g2_buf_1

* converter
xdut vdd 0 vin vref ibias trim3 trim2 trim1 trim0 pd d5 d4 d3 d2 d1 d0 rotac

* output loads: the D pin of a kit flip-flop on each bit
* With the clock held low and reset released, D sees only the first stage of sg13g2_dfrbp_1: its
* input gate and the transparent pass pair into the master's inverter. Those eight devices are
* placed here with the kit cell's sizes, in place of the 34 of the whole cell, to save CPU time.
.subckt dpin_load d vdd vss
xn0 db d mid vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn1 mid vdd vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp1 db d vdd vdd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp0 db vdd vdd vdd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn4 db vdd master vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp4 db vss master vdd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn8 masterb master vss vss sg13_lv_nmos w=740n l=130n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xp8 masterb master vdd vdd sg13_lv_pmos w=1u l=130n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
.ends dpin_load

xload5 d5 vbench 0 dpin_load
xload4 d4 vbench 0 dpin_load
xload3 d3 vbench 0 dpin_load
xload2 d2 vbench 0 dpin_load
xload1 d1 vbench 0 dpin_load
xload0 d0 vbench 0 dpin_load
