* ROTAC bit slice
.include comparator.spice
.include delay.spice
.include cleanup.spice

.subckt slice vp vf bup trim3 trim2 trim1 trim0 hold clear ibias_cmp ibias_dly pd b g gd c vdd vss
xcompare vp vf b ibias_cmp pd vdd vss comparator
xclean b bup gd hold g c clear vdd vss cleanup
xdelay g gd trim3 trim2 trim1 trim0 ibias_dly pd vdd vss delay

.ends slice
