* Inertial delay with trim DAC

.subckt delay in out trim3 trim2 trim1 trim0 ibias pd vdd vss

* take the bias sink
xdiode ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ 5 uA input, sets about 4 uA in the legs

* scale by 13/6 with trim1
xleg nline ibias vdd vdd sg13_lv_pmos w=3u l=1u ng=6 as=1.02p ad=1.02p ps=10.08u pd=10.08u $ 6 units
xlegtrim legx ibias vdd vdd sg13_lv_pmos w=3.5u l=1u ng=7 as=1.19p ad=1.19p ps=11.76u pd=11.76u $ 7 units, dropped when trim1 is high
xlegsw nline trim1 legx vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static switch

* scale by 16/11 with trim0 and by 51/11 with trim2
* Two input-side bits only multiply if a leg of their product (5 x 40 / 11 units) is added when both are set.
xndiode nline nline vss vss sg13_lv_nmos w=5.5u l=1u ng=11 as=1.87p ad=1.87p ps=18.48u pd=18.48u $ 11 units
xndtrim0 ndx0 nline vss vss sg13_lv_nmos w=2.5u l=1u ng=5 as=0.85p ad=0.85p ps=8.4u pd=8.4u $ 5 units, added when trim0 is high
xndtrim2 ndx2 nline vss vss sg13_lv_nmos w=20u l=1u ng=40 as=6.8p ad=6.8p ps=67.2u pd=67.2u $ 40 units, added when trim2 is high
xndtrimboth ndx02 nline vss vss sg13_lv_nmos w=9u l=1u ng=18 as=3.06p ad=3.06p ps=30.24u pd=30.24u $ 18 units, added when trim0 and trim2 are high
xndsw0 nline trim0 ndx0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static switch
xndsw2 nline trim2 ndx2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static switch
xndswboth ndx0 trim2 ndx02 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static switch

* invert the input
xinvp inb in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic
xinvn inb in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ logic

* discharge the rising ramp while in is high
* With trim3 low the capacitor's lower plate floats. It stays positive while the ramp falls to the trip,
* so the switch stays off, and it is clamped by the switch only after the trip.
xrisesink rise nline vss vss sg13_lv_nmos w=5.5u l=1u ng=11 as=1.87p ad=1.87p ps=18.48u pd=18.48u $ 11 units, equal to the diode
xrisepre rise in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge, also takes the sink current while the ramp waits
xrisetrimcap rise risex cap_cmim w=9.35u l=9.35u $ 131 fF, 12 times the schematic ramp's own capacitance, sized for a step of 1.37 from code 7 to 8 there; the drawn ramps' wiring leaves code 8 shorter than code 7 (design notes)
xrisetrimsw risex trim3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static switch

* discharge the falling ramp while in is low
xfallsink fall nline vss vss sg13_lv_nmos w=5.5u l=1u ng=11 as=1.87p ad=1.87p ps=18.48u pd=18.48u $ 11 units
xfallpre fall inb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge, also takes the sink current while the ramp waits
xfalltrimcap fall fallx cap_cmim w=9.35u l=9.35u $ matches the rising ramp
xfalltrimsw fallx trim3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static switch

* detect each ramp
* The threshold current scales with the ramp current, which lowers every current step by about nVt ln(step)
* of the trip swing; the unit counts above are raised to make up for it.
xrisedet set rise vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ threshold device
xriseload set nline vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ threshold current
xriserestore set inb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the detector output while its ramp is precharged
xfalldet reset fall vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ threshold device
xfallload reset nline vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ threshold current
xfallrestore reset in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the detector output while its ramp is precharged

* latch the output, low in power-down
xstatebp stateb out vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak
xsetn stateb set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides the weak pull-up
xoutp out stateb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives out high
xresetn out reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides the pull-up
xpdclamp out pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds out low

.ends delay
