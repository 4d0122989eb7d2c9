* ROTAC bench supplies

* supplies: the macro alone on vdd, bench parts on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10

* bias current with 10 Mohm across its source
vbias_supply vbias_supply 0 {vdd}
ibias_source vbias_supply ibias {ibias}
rbias_source vbias_supply ibias 10meg

* input through the source resistance
rsource vsource vin {rsrc}

* power-down through a kit buffer
xpd pd pd_level vbench 0 sg13g2_buf_1
