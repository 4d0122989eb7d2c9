ROTAC inertial delay
.param t0=0 t1=0 t2=0 t3=0
.param dly=1.2n mode=0 pdtime=0
.param sweepamp={vdd*(1-mode)} glitchamp={vdd*mode}
.param edge={min(1n, dly/10)}
.include fixture_supplies.spice

* unused converter input
vsource vsource 0 0

* power-down, released at 21 ns in the release run
vpd pd_level 0 pwl(0 {vdd*(pdtime>0)} 20n {vdd*(pdtime>0)} 21n 0)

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

* input pattern in units of dly: four edges for the sweep, then the glitch segments
vsweep sweep_level 0 pwl(
+ 0 0 {pdtime+10n+4*dly} {0*sweepamp} {pdtime+10n+4*dly+edge} {1*sweepamp} {pdtime+10n+8*dly} {1*sweepamp}
+ {pdtime+10n+8*dly+edge} {0*sweepamp} {pdtime+10n+12*dly} {0*sweepamp} {pdtime+10n+12*dly+edge} {1*sweepamp} {pdtime+10n+16*dly} {1*sweepamp}
+ {pdtime+10n+16*dly+edge} {0*sweepamp}
+ )
vglitch in_level sweep_level pwl(
+ 0 0 {pdtime+10n+2*dly} {0*glitchamp} {pdtime+10n+2*dly+edge} {1*glitchamp} {pdtime+10n+2.5*dly} {1*glitchamp}
+ {pdtime+10n+2.5*dly+edge} {0*glitchamp} {pdtime+10n+5.5*dly} {0*glitchamp} {pdtime+10n+5.5*dly+edge} {1*glitchamp} {pdtime+10n+6.4*dly} {1*glitchamp}
+ {pdtime+10n+6.4*dly+edge} {0*glitchamp} {pdtime+10n+9.4*dly} {0*glitchamp} {pdtime+10n+9.4*dly+edge} {1*glitchamp} {pdtime+10n+10.4*dly} {1*glitchamp}
+ {pdtime+10n+10.4*dly+edge} {0*glitchamp} {pdtime+10n+10.9*dly} {0*glitchamp} {pdtime+10n+10.9*dly+edge} {1*glitchamp} {pdtime+10n+13.9*dly} {1*glitchamp}
+ {pdtime+10n+13.9*dly+edge} {0*glitchamp} {pdtime+10n+16.9*dly} {0*glitchamp} {pdtime+10n+16.9*dly+edge} {1*glitchamp} {pdtime+10n+17.9*dly} {1*glitchamp}
+ {pdtime+10n+17.9*dly+edge} {0*glitchamp} {pdtime+10n+18.8*dly} {0*glitchamp} {pdtime+10n+18.8*dly+edge} {1*glitchamp} {pdtime+10n+21.8*dly} {1*glitchamp}
+ {pdtime+10n+21.8*dly+edge} {0*glitchamp} {pdtime+10n+24.8*dly} {0*glitchamp} {pdtime+10n+24.8*dly+edge} {1*glitchamp} {pdtime+10n+25.9*dly} {1*glitchamp}
+ {pdtime+10n+25.9*dly+edge} {0*glitchamp} {pdtime+10n+26.4*dly} {0*glitchamp} {pdtime+10n+26.4*dly+edge} {1*glitchamp} {pdtime+10n+29.4*dly} {1*glitchamp}
+ {pdtime+10n+29.4*dly+edge} {0*glitchamp} {pdtime+10n+32.4*dly} {0*glitchamp} {pdtime+10n+32.4*dly+edge} {1*glitchamp} {pdtime+10n+33.5*dly} {1*glitchamp}
+ {pdtime+10n+33.5*dly+edge} {0*glitchamp} {pdtime+10n+34.4*dly} {0*glitchamp} {pdtime+10n+34.4*dly+edge} {1*glitchamp} {pdtime+10n+37.4*dly} {1*glitchamp}
+ {pdtime+10n+37.4*dly+edge} {0*glitchamp} {pdtime+10n+40.4*dly} {0*glitchamp} {pdtime+10n+40.4*dly+edge} {1*glitchamp} {pdtime+10n+43.4*dly} {1*glitchamp}
+ {pdtime+10n+43.4*dly+edge} {0*glitchamp} {pdtime+10n+43.9*dly} {0*glitchamp} {pdtime+10n+43.9*dly+edge} {1*glitchamp} {pdtime+10n+46.9*dly} {1*glitchamp}
+ {pdtime+10n+46.9*dly+edge} {0*glitchamp} {pdtime+10n+47.8*dly} {0*glitchamp} {pdtime+10n+47.8*dly+edge} {1*glitchamp} {pdtime+10n+50.8*dly} {1*glitchamp}
+ {pdtime+10n+50.8*dly+edge} {0*glitchamp} {pdtime+10n+51.8*dly} {0*glitchamp} {pdtime+10n+51.8*dly+edge} {1*glitchamp} {pdtime+10n+52.3*dly} {1*glitchamp}
+ {pdtime+10n+52.3*dly+edge} {0*glitchamp} {pdtime+10n+55.3*dly} {0*glitchamp} {pdtime+10n+55.3*dly+edge} {1*glitchamp} {pdtime+10n+58.3*dly} {1*glitchamp}
+ {pdtime+10n+58.3*dly+edge} {0*glitchamp} {pdtime+10n+59.3*dly} {0*glitchamp} {pdtime+10n+59.3*dly+edge} {1*glitchamp} {pdtime+10n+60.2*dly} {1*glitchamp}
+ {pdtime+10n+60.2*dly+edge} {0*glitchamp} {pdtime+10n+63.2*dly} {0*glitchamp} {pdtime+10n+63.2*dly+edge} {1*glitchamp} {pdtime+10n+66.2*dly} {1*glitchamp}
+ {pdtime+10n+66.2*dly+edge} {0*glitchamp} {pdtime+10n+67.3*dly} {0*glitchamp} {pdtime+10n+67.3*dly+edge} {1*glitchamp} {pdtime+10n+67.8*dly} {1*glitchamp}
+ {pdtime+10n+67.8*dly+edge} {0*glitchamp} {pdtime+10n+70.8*dly} {0*glitchamp} {pdtime+10n+70.8*dly+edge} {1*glitchamp} {pdtime+10n+73.8*dly} {1*glitchamp}
+ {pdtime+10n+73.8*dly+edge} {0*glitchamp} {pdtime+10n+74.9*dly} {0*glitchamp} {pdtime+10n+74.9*dly+edge} {1*glitchamp} {pdtime+10n+75.8*dly} {1*glitchamp}
+ {pdtime+10n+75.8*dly+edge} {0*glitchamp} {pdtime+10n+78.8*dly} {0*glitchamp} {pdtime+10n+78.8*dly+edge} {1*glitchamp}
+ )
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
let measured = vector(16)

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
  alterparam mode = 0
  reset
  save v(in) v(out) vdd#branch
  let stop = 10e-9 + 20*nominal
  let maxstep = nominal/40
  tran $&maxstep $&stop 0 $&maxstep
  let idd = 0 - i(vdd)
  set name = "sweep{$&code}.txt"
  wrdata $name v(in) v(out) idd
  let vdd_half = vecmax(v(in))/2
  meas tran risemeas trig v(in) val=$&vdd_half rise=2 targ v(out) val=$&vdd_half rise=2
  meas tran fallmeas trig v(in) val=$&vdd_half fall=2 targ v(out) val=$&vdd_half fall=2
  let measured[code] = (risemeas + fallmeas)/2
  let code = code + 1
end

* glitch segments at codes 0, 8 and 15, in units of the measured delay
foreach glitchcode 0 8 15
  let bit0 = $glitchcode % 2
  let bit1 = floor($glitchcode/2) % 2
  let bit2 = floor($glitchcode/4) % 2
  let bit3 = floor($glitchcode/8) % 2
  let dmeas = measured[$glitchcode]
  alterparam t0 = $&bit0
  alterparam t1 = $&bit1
  alterparam t2 = $&bit2
  alterparam t3 = $&bit3
  alterparam dly = $&dmeas
  alterparam mode = 1
  reset
  save v(in) v(out) vdd#branch
  let stop = 10e-9 + 82.8*dmeas
  let maxstep = dmeas/40
  tran $&maxstep $&stop 0 $&maxstep
  set name = "glitch{$glitchcode}.txt"
  wrdata $name v(in) v(out)
end

* release power-down at code 8 and take the first edge after the bias tree has settled
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 1
let dmeas = measured[8]
alterparam t0 = $&bit0
alterparam t1 = $&bit1
alterparam t2 = $&bit2
alterparam t3 = $&bit3
alterparam dly = $&dmeas
alterparam mode = 0
alterparam pdtime = 200e-9
reset
save v(in) v(out) v(pd) vdd#branch
let stop = 210e-9 + 20*dmeas
let maxstep = dmeas/40
tran $&maxstep $&stop 0 $&maxstep
wrdata release.txt v(in) v(out) v(pd)
.endc
.end
