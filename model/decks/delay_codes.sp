ROTAC inertial delay at every trim code
.param t0=0 t1=0 t2=0 t3=0
.param dly=1.2n
.param edge={min(1n, dly/10)}
.include ../../benches/fixture_supplies.spice

* unused converter input, power-down off
vsource vsource 0 0
vpd pd_level 0 0

* bias tree, one delay output in use
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias

* trim code through kit buffers
vtrim0 trim0_level 0 {vdd*t0}
vtrim1 trim1_level 0 {vdd*t1}
vtrim2 trim2_level 0 {vdd*t2}
vtrim3 trim3_level 0 {vdd*t3}
xtrim0 trim0 trim0_level vbench 0 sg13g2_buf_1
xtrim1 trim1 trim1_level vbench 0 sg13g2_buf_1
xtrim2 trim2 trim2_level vbench 0 sg13g2_buf_1
xtrim3 trim3 trim3_level vbench 0 sg13g2_buf_1

* input: four edges, 4 nominal delays apart
vsweep in_level 0 pwl(
+ 0 0 {10n+4*dly} 0 {10n+4*dly+edge} {vdd} {10n+8*dly} {vdd}
+ {10n+8*dly+edge} 0 {10n+12*dly} 0 {10n+12*dly+edge} {vdd} {10n+16*dly} {vdd}
+ {10n+16*dly+edge} 0)
xinput in in_level vbench 0 sg13g2_buf_1

* delay under test
xdut in out trim3 trim2 trim1 trim0 idly0 pd vdd 0 delay

* load out with the cleanup pass pair, the hold compare gate and the wire
xpassn store 0 out 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpassp store vbench out vbench sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstorep storen store vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstoren storen store 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnorp1 normid in vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorp2 nor out normid vbench sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorn1 nor in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnorn2 nor out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoip1 aoimid in vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoip2 aoimid out vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoip3 differ nor aoimid vbench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoin1 differ out aoin 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoin2 aoin in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoin3 differ nor 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwire_out out 0 cparasitic c=4f
xwire_store store 0 cparasitic c=1f

.control
set wr_singlescale
set wr_vecnames

* sweep every code
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4) % 2
  let bit3 = floor(code/8) % 2
  let nominal = 1.8e-9*exp(code*ln(1.37))
  alterparam t0 = $&bit0
  alterparam t1 = $&bit1
  alterparam t2 = $&bit2
  alterparam t3 = $&bit3
  alterparam dly = $&nominal
  reset
  save v(in) v(out) vdd#branch
  let stop = 10e-9 + 20*nominal
  let maxstep = nominal/40
  tran $&maxstep $&stop 0 $&maxstep
  let idd = 0 - i(vdd)
  set name = "sweep{$&code}.txt"
  wrdata $name v(in) v(out) idd
  let code = code + 1
end
.endc
.end
