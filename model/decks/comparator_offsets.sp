ROTAC comparator offset, hysteresis and offset shares at a given threshold level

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
vthreshold inn 0 {threshold}
vdiff inp inn 0
xdut inp inn out icmp0 pd vdd 0 comparator
xload load out vdd 0 sg13g2_inv_1

* the other five comparators load the bias tree as in the top
xcompare1 inn inn out1 icmp1 pd vdd 0 comparator
xcompare2 inn inn out2 icmp2 pd vdd 0 comparator
xcompare3 inn inn out3 icmp3 pd vdd 0 comparator
xcompare4 inn inn out4 icmp4 pd vdd 0 comparator
xcompare5 inn inn out5 icmp5 pd vdd 0 comparator

.control
set wr_singlescale
set wr_vecnames
* threshold shift put into one device at a time (V)
* The shifted cases sweep at a 0.05 mV step, to keep the run short; the reference sweeps at 0.01 mV.
set shift = 0.002

* as drawn
dc vdiff -4m 4m 0.01m
let moved = 0*v(inp)
wrdata comparator_dc_ref_up.txt v(inp) v(inn) v(out) moved
dc vdiff 4m -4m -0.01m
let moved = 0*v(inp)
wrdata comparator_dc_ref_down.txt v(inp) v(inn) v(out) moved

* each PMOS of a matched pair moved
foreach device xinp xinn xmirrorp xfullp xinvp xcopyp
  alter n.xdut.{$device}.nsg13_lv_pmos delvto = $shift
  dc vdiff -4m 4m 0.05m
  let moved = 0*v(inp) + $shift
  wrdata comparator_dc_{$device}_up.txt v(inp) v(inn) v(out) moved
  dc vdiff 4m -4m -0.05m
  let moved = 0*v(inp) + $shift
  wrdata comparator_dc_{$device}_down.txt v(inp) v(inn) v(out) moved
  alter n.xdut.{$device}.nsg13_lv_pmos delvto = 0
end

* each NMOS of a matched pair moved
foreach device xdiodep xdioden xsinkp xsinkn xdecp xdecn xinvn xcopydiode
  alter n.xdut.{$device}.nsg13_lv_nmos delvto = $shift
  dc vdiff -4m 4m 0.05m
  let moved = 0*v(inp) + $shift
  wrdata comparator_dc_{$device}_up.txt v(inp) v(inn) v(out) moved
  dc vdiff 4m -4m -0.05m
  let moved = 0*v(inp) + $shift
  wrdata comparator_dc_{$device}_down.txt v(inp) v(inn) v(out) moved
  alter n.xdut.{$device}.nsg13_lv_nmos delvto = 0
end
.endc
.end
