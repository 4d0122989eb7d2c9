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

* output loads: the D pins of kit flip-flops, clock low, out of reset
vclock clock 0 0
xload5 q5 qn5 clock d5 vbench vbench 0 sg13g2_dfrbp_1
xload4 q4 qn4 clock d4 vbench vbench 0 sg13g2_dfrbp_1
xload3 q3 qn3 clock d3 vbench vbench 0 sg13g2_dfrbp_1
xload2 q2 qn2 clock d2 vbench vbench 0 sg13g2_dfrbp_1
xload1 q1 qn1 clock d1 vbench vbench 0 sg13g2_dfrbp_1
xload0 q0 qn0 clock d0 vbench vbench 0 sg13g2_dfrbp_1
