* Gray to binary decoder

* build one xor level
* The stacks take a on top in the NOR and b on top in the AOI to even out the two input delays.
.subckt decode_xor a b x vdd vss
xnorp1 normid a vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ series pair, matches the pull-down
xnorp2 nor b normid vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ series pair, matches the pull-down
xnorn1 nor a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the inputs
xnorn2 nor b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the inputs
xaoip1 aoimid a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ rise matches fall
xaoip2 aoimid b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ rise matches fall
xaoip3 x nor aoimid vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ rise matches fall
xaoin1 x b aoin vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked, fall matches rise
xaoin2 aoin a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked, fall matches rise
xaoin3 x nor vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fall matches rise
xcw1 nor vss cparasitic c=1f
xcw2 x vss cparasitic c=2f
.ends decode_xor

.subckt decode c5 c4 c3 c2 c1 c0 d5 d4 d3 d2 d1 d0 vdd vss

* combine pairs
xfirst5 c5 vss first5 vdd vss decode_xor
xfirst54 c5 c4 first54 vdd vss decode_xor
xfirst3 c3 vss first3 vdd vss decode_xor
xfirst32 c3 c2 first32 vdd vss decode_xor
xfirst1 c1 vss first1 vdd vss decode_xor
xfirst10 c1 c0 first10 vdd vss decode_xor

* form prefixes down to bit 2
xsecond5 first5 vss second5 vdd vss decode_xor
xsecond4 first54 vss second4 vdd vss decode_xor
xsecond3 first54 first3 second3 vdd vss decode_xor
xsecond2 first54 first32 second2 vdd vss decode_xor
xsecond1 first1 vss second1 vdd vss decode_xor
xsecond0 first10 vss second0 vdd vss decode_xor

* finish the outputs
xthird5 second5 vss d5 vdd vss decode_xor
xthird4 second4 vss d4 vdd vss decode_xor
xthird3 second3 vss d3 vdd vss decode_xor
xthird2 second2 vss d2 vdd vss decode_xor
xthird1 second2 second1 d1 vdd vss decode_xor
xthird0 second2 second0 d0 vdd vss decode_xor

* pad the fan-out to two xor inputs on every c and three on every inner node
* Unequal fan-out caused most of the skew, and dummy gates cost less than resizing each driver.
xpadc4n vss c4 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ one xor input
xpadc4p vdd c4 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u $ one xor input
xpadc2n vss c2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ one xor input
xpadc2p vdd c2 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u $ one xor input
xpadc0n vss c0 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ one xor input
xpadc0p vdd c0 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u $ one xor input
xpadfirst5n vss first5 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadfirst5p vdd first5 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadfirst3n vss first3 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadfirst3p vdd first3 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadfirst32n vss first32 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadfirst32p vdd first32 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadfirst1n vss first1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadfirst1p vdd first1 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadfirst10n vss first10 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadfirst10p vdd first10 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadsecond5n vss second5 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadsecond5p vdd second5 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadsecond4n vss second4 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadsecond4p vdd second4 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadsecond3n vss second3 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadsecond3p vdd second3 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadsecond1n vss second1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadsecond1p vdd second1 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
xpadsecond0n vss second0 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u $ two xor inputs
xpadsecond0p vdd second0 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ two xor inputs
.ends decode
