ROTAC decision comparator operating points and offset shares

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply vbias_supply 0 {vdd}
ibias_source vbias_supply ibias {ibias}
rbias_source vbias_supply ibias 10meg
vpd pd 0 0
xbias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd 0 bias
rdly0 vdd idly0 100k
rdly1 vdd idly1 100k
rdly2 vdd idly2 100k
rdly3 vdd idly3 100k
rdly4 vdd idly4 100k
rdly5 vdd idly5 100k

* comparator under test with both inputs at the threshold level
vthreshold inn 0 {0.448*vref}
vdiff inp inn 0
xdut inp inn out icmp0 pd vdd 0 comparator_decision
xload load out vdd 0 sg13g2_inv_1

* the other five comparators load the bias tree as in the top
xcompare1 inn inn out1 icmp1 pd vdd 0 comparator_decision
xcompare2 inn inn out2 icmp2 pd vdd 0 comparator_decision
xcompare3 inn inn out3 icmp3 pd vdd 0 comparator_decision
xcompare4 inn inn out4 icmp4 pd vdd 0 comparator_decision
xcompare5 inn inn out5 icmp5 pd vdd 0 comparator_decision

.control
set wr_singlescale
set wr_vecnames
* threshold shift put into one device at a time (V)
set shift = 0.002

* as drawn
dc vdiff -4m 4m 0.01m
let moved = 0*v(inp)
wrdata comparator_dc_ref_up.txt v(inp) v(inn) v(out) v(xdut.full) v(xdut.mirror) v(xdut.dectail) v(xdut.tail2) moved
dc vdiff 4m -4m -0.01m
let moved = 0*v(inp)
wrdata comparator_dc_ref_down.txt v(inp) v(inn) v(out) v(xdut.full) v(xdut.mirror) v(xdut.dectail) v(xdut.tail2) moved

* each PMOS of a matched pair moved
foreach device xinp xinn xload2p xload2n xdecp xdecn xdsp xdsn xinvp xcopyp
  alter n.xdut.{$device}.nsg13_lv_pmos delvto = $shift
  dc vdiff -4m 4m 0.01m
  let moved = 0*v(inp) + $shift
  wrdata comparator_dc_{$device}_up.txt v(inp) v(inn) v(out) moved
  dc vdiff 4m -4m -0.01m
  let moved = 0*v(inp) + $shift
  wrdata comparator_dc_{$device}_down.txt v(inp) v(inn) v(out) moved
  alter n.xdut.{$device}.nsg13_lv_pmos delvto = 0
end

* each NMOS of a matched pair moved
foreach device xdiodep xdioden xpre2p xpre2n xdiodezp xdiodezn xcrossp xcrossn xmirrorn xfulln xinvn xcopyn
  alter n.xdut.{$device}.nsg13_lv_nmos delvto = $shift
  dc vdiff -4m 4m 0.01m
  let moved = 0*v(inp) + $shift
  wrdata comparator_dc_{$device}_up.txt v(inp) v(inn) v(out) moved
  dc vdiff 4m -4m -0.01m
  let moved = 0*v(inp) + $shift
  wrdata comparator_dc_{$device}_down.txt v(inp) v(inn) v(out) moved
  alter n.xdut.{$device}.nsg13_lv_nmos delvto = 0
end
.endc
.end
