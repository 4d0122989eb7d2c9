* Common hold

* compare one gray bit with its delayed copy
.subckt hold_compare a b x vdd vss
xnorp1 normid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
xnorp2 nor b normid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
xnorn1 nor a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xnorn2 nor b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xaoip1 aoimid a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xaoip2 aoimid b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xaoip3 x nor aoimid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xaoin1 x b aoin vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xaoin2 aoin a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xaoin3 x nor vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xcw1 nor vss cparasitic c=1f
.ends hold_compare

.subckt hold g5 g4 g3 g2 g1 g0 gd5 gd4 gd3 gd2 gd1 gd0 hold pd vdd vss

* compare every bit
xcompare5 g5 gd5 differ5 vdd vss hold_compare
xcompare4 g4 gd4 differ4 vdd vss hold_compare
xcompare3 g3 gd3 differ3 vdd vss hold_compare
xcompare2 g2 gd2 differ2 vdd vss hold_compare
xcompare1 g1 gd1 differ1 vdd vss hold_compare
xcompare0 g0 gd0 differ0 vdd vss hold_compare

* collect the upper and lower halves
xupperp1 upper1 differ5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xupperp2 upper2 differ4 upper1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xupperp3 upper differ3 upper2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xuppern1 upper differ5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xuppern2 upper differ4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xuppern3 upper differ3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowerp1 lower1 differ2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xlowerp2 lower2 differ1 lower1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xlowerp3 lower differ0 lower2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xlowern1 lower differ2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowern2 lower differ1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowern3 lower differ0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive

* drive the hold net, low in power-down
xdrivep1 drivemid upper vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ six latches and a long net
xdrivep2 drivemid lower vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ six latches and a long net
xdrivep3 hold pd drivemid vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ six latches and a long net
xdriven1 hold upper drivestack vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ release edge reaches all latches at once
xdriven2 drivestack lower vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ release edge reaches all latches at once
xdriven3 hold pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static clamp only

* add wire loads
xcw5 differ5 vss cparasitic c=1f
xcw4 differ4 vss cparasitic c=1f
xcw3 differ3 vss cparasitic c=1f
xcw2 differ2 vss cparasitic c=1f
xcw1 differ1 vss cparasitic c=1f
xcw0 differ0 vss cparasitic c=1f
xcwu upper vss cparasitic c=1f
xcwl lower vss cparasitic c=1f
xcwh hold vss cparasitic c=10f
.ends hold
