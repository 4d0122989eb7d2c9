ROTAC network levels with one leg bit high at a time
.param high=0

* reference and source
vbench vbench 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10
vsource vsource vshift {vinlo}
vshift vshift 0 0
rsource vsource vin {rsrc}

* networks with the comparator inputs left open, as their gates draw no DC current
xnetwork vin vref b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 0 network

* drive the legs through kit buffers, only bit high set
* Bit 0 drives no leg, so its case is the one with every bit low.
vb5_level b5_level 0 {vdd*(high==5)}
vb4_level b4_level 0 {vdd*(high==4)}
vb3_level b3_level 0 {vdd*(high==3)}
vb2_level b2_level 0 {vdd*(high==2)}
vb1_level b1_level 0 {vdd*(high==1)}
xb5 b5 b5_level vbench 0 sg13g2_buf_2
xb4 b4 b4_level vbench 0 sg13g2_buf_2
xb3 b3 b3_level vbench 0 sg13g2_buf_2
xb2 b2 b2_level vbench 0 sg13g2_buf_2
xb1 b1 b1_level vbench 0 sg13g2_buf_2

.control
set wr_singlescale
set wr_vecnames
foreach bit 0 1 2 3 4 5
  alterparam high = $bit
  reset
  dc vshift 0 0.01 0.005
  set name = "levels{$bit}.txt"
  wrdata $name v(vp5) v(vp4) v(vp3) v(vp2) v(vp1) v(vp0) v(vf5) v(vf4) v(vf3) v(vf2) v(vf1) v(vf0) v(b5) v(b4) v(b3) v(b2) v(b1)
end
.endc
.end
