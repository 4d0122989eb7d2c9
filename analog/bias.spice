* ROTAC bias tree

.subckt bias ibias pd icmp0 icmp1 icmp2 icmp3 icmp4 icmp5 idly0 idly1 idly2 idly3 idly4 idly5 vdd vss

* take the 10 uA reference
xdiode ibias ibias vss vss sg13_lv_nmos w=4.5u l=6u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u $ two 5 uA units, long channel for output resistance
xcwg ibias vss cparasitic c=10f

* shunt the reference in power-down
xshunt ibias pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the line under 30 mV with 10 uA

* sink 5 uA for each comparator
xcmp0 icmp0 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ 13 um2 for 1 % matching, 2 % narrower than a diode unit because it sits at a higher drain voltage
xcmp1 icmp1 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xcmp2 icmp2 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xcmp3 icmp3 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xcmp4 icmp4 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xcmp5 icmp5 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit

* sink 5 uA for each delay line
xdly0 idly0 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xdly1 idly1 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xdly2 idly2 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xdly3 idly3 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xdly4 idly4 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit
xdly5 idly5 ibias vss vss sg13_lv_nmos w=2.2u l=6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ one unit

.ends bias
