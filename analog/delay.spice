* Inertial delay with trim DAC

.subckt delay in out trim3 trim2 trim1 trim0 ibias pd vdd vss

* steer the ramps, parked low in power-down
* The rising ramp takes upb straight from the NAND to keep the input path at one gate.
* Input gates add to the delay but not to the glitch that is rejected.
xpdp pdn pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xpdn pdn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xupbp1 upb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xupbp2 upb pdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xupbn1 upb in upbmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xupbn2 upbmid pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xupp up upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xupn up upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive

* mirror the bias sink
xdiode ibias ibias vdd vdd sg13_lv_pmos w=3.5u l=2u ng=7 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 7 fingers of the unit, long for matching

* trim the ramp currents, a set bit removes its share
* Each ramp has its own DAC, whose charge node recovers to vdd while the ramp is cleared.
* A shared DAC would let a glitch on one ramp lengthen the next delay by about 60 %.
xrisebase risecharge ibias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit, sets the 30 ns of code 15
xriseunit0 risesource0 ibias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 unit
xriseunit1 risesource1 ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 units
xriseunit2 risesource2 ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 units
xriseunit3 risesource3 ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 units
xrisetrim0 risecharge trim0 risesource0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 0.7 uA
xrisetrim1 risecharge trim1 risesource1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 1.4 uA
xrisetrim2 risecharge trim2 risesource2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 2.8 uA
xrisetrim3 risecharge trim3 risesource3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 5.7 uA

xfallbase fallcharge ibias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit, sets the 30 ns of code 15
xfallunit0 fallsource0 ibias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 unit
xfallunit1 fallsource1 ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 units
xfallunit2 fallsource2 ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 units
xfallunit3 fallsource3 ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 units
xfalltrim0 fallcharge trim0 fallsource0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 0.7 uA
xfalltrim1 fallcharge trim1 fallsource1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 1.4 uA
xfalltrim2 fallcharge trim2 fallsource2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 2.8 uA
xfalltrim3 fallcharge trim3 fallsource3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 5.7 uA

* charge the rising ramp while up is high
xrisesw rise upb risecharge vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ wide, the charge node follows the ramp at 12 uA
xriseclr rise upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the ramp in 0.1 ns
xrisecap rise vss cap_cmim w=5.8u l=5.8u $ 50 fF, gives 2 ns at code 0
xrisedet setn rise vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ trips near threshold at two units
xriseload setn ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units for a fast trip edge
xrisepull setn up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast restore after a clear

* charge the falling ramp while up is low
xfallsw fall up fallcharge vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ wide, the charge node follows the ramp at 12 uA
xfallclr fall up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the ramp in 0.1 ns
xfallcap fall vss cap_cmim w=5.8u l=5.8u $ matches the rising ramp
xfalldet resetn fall vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the rising detector
xfallload resetn ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units for a fast trip edge
xfallpull resetn upb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast restore after a clear

* hold the reset in power-down
xpdreset resetn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overrides the unbiased load

* latch the output
xsetp1 state setn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xsetp2 state stateb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xsetn1 state setn setmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xsetn2 setmid stateb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xresp1 stateb resetn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the set side
xresp2 stateb state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the set side
xresn1 stateb resetn resmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xresn2 resmid state vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled

* pass only a settled latch state to out
* A glitch that races the ramp trip can leave the latch half set for a few tens of ps.
* The C-element moves out only when both latch nodes agree, which keeps that runt off out.
xagreep agree stateb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xagreen agree stateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xmullerp1 mullermid state vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, overrides the keeper
xmullerp2 muller agree mullermid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, overrides the keeper
xmullern1 muller agree mullerlow vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, overrides the keeper
xmullern2 mullerlow state vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, overrides the keeper
xoutp out muller vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives gd wire and hold compare
xoutn out muller vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ drives gd wire and hold compare
xkeepp muller out vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xkeepn muller out vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* add wire loads
xcw1 pdn vss cparasitic c=1f
xcw2 up vss cparasitic c=2f
xcw3 upb vss cparasitic c=2f
xcw4 risecharge vss cparasitic c=2f
xcw5 fallcharge vss cparasitic c=2f
xcw6 rise vss cparasitic c=1f
xcw7 fall vss cparasitic c=1f
xcw8 setn vss cparasitic c=1f
xcw9 resetn vss cparasitic c=1f
xcw10 state vss cparasitic c=1f
xcw11 stateb vss cparasitic c=1f
xcw12 muller vss cparasitic c=1f
xcw13 out vss cparasitic c=3f
xcw14 ibias vss cparasitic c=2f
.ends delay
