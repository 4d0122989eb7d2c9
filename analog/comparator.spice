* ROTAC comparator

.subckt comparator inp inn out ibias pd vdd vss

* invert power-down
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u $ static line
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.98u pd=0.98u $ static line

* receive bias
xbias ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.04p ad=2.04p ps=8.04u pd=8.04u $ five 1 uA units
xbiasoff ibias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u $ pulls every PMOS source off
xcwb ibias vss cparasitic c=3f

* feed the input pair
xtail tail ibias vdd vdd sg13_lv_pmos w=44u l=1u ng=22 as=8.16p ad=7.48p ps=32.16u pd=29.48u $ 22 units, 22 uA
xcwt tail vss cparasitic c=3f

* amplify with the input pair
* The steered current enters one source node below its resistor, so the trip moves by that current times the resistor.
xrp tail sourcep vss rppd w=2u l=2.6u $ about 370 ohm, 0.75 mV trip shift with 2 uA
xrn tail sourcen vss rppd w=2u l=2.6u $ matched to xrp
xinp loadp inp sourcep tail sg13_lv_pmos w=40u l=0.4u ng=10 as=8.16p ad=6.8p ps=28.08u pd=23.4u $ 16 um2 for offset, weak inversion for gm
xinn loadn inn sourcen tail sg13_lv_pmos w=40u l=0.4u ng=10 as=8.16p ad=6.8p ps=28.08u pd=23.4u $ matched to xinp
xcwsp sourcep vss cparasitic c=2f
xcwsn sourcen vss cparasitic c=2f

* steer the hysteresis current
xhyst hsrc ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u $ two units, 2 uA
xsteerp sourcep out hsrc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u $ rail-driven switch, on while out is low
xsteern sourcen gated hsrc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u $ rail-driven switch, on while out is high
xcwh hsrc vss cparasitic c=1f

* load with degenerated diodes
* A small current into each diode keeps both load nodes and both mirrors conducting at full overload.
xkeepp loadp ibias vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.08u pd=1.08u $ 0.2 uA keep-alive
xkeepn loadn ibias vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.08u pd=1.08u $ matched to xkeepp
xrdp dsp vss vss rppd w=1u l=26u $ about 7 kohm, gain near 2.7 within the drain headroom of the pair
xrdn dsn vss vss rppd w=1u l=26u $ matched to xrdp
xdiodep loadp loadp dsp vss sg13_lv_nmos w=12u l=1.2u ng=2 as=4.08p ad=2.04p ps=13.36u pd=6.68u $ 14 um2 for offset, wide for a low load voltage
xdioden loadn loadn dsn vss sg13_lv_nmos w=12u l=1.2u ng=2 as=4.08p ad=2.04p ps=13.36u pd=6.68u $ matched to xdiodep
xcwlp loadp vss cparasitic c=2f
xcwln loadn vss cparasitic c=2f

* copy the load currents into the decision stage
xrmp msp vss vss rppd w=1u l=26u $ same degeneration as the diodes
xrmn msn vss vss rppd w=1u l=26u $ matched to xrmp
xmirp decn loadp msp vss sg13_lv_nmos w=12u l=1.2u ng=2 as=4.08p ad=2.04p ps=13.36u pd=6.68u $ unity copy of xdiodep
xmirn decp loadn msn vss sg13_lv_nmos w=12u l=1.2u ng=2 as=4.08p ad=2.04p ps=13.36u pd=6.68u $ unity copy of xdioden
xcwmp msp vss cparasitic c=1f
xcwmn msn vss cparasitic c=1f

* decide with diodes and a cross-coupled pair
* The cross-coupled pair is half the diode, so the stage boosts the gain without latching and its swing stays small.
xdecdp decp decp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=3.68u pd=3.68u $ short for speed
xdecdn decn decn vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=3.68u pd=3.68u $ matched to xdecdp
xdecxp decp decn vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u $ ratio 0.5 to the diode
xdecxn decn decp vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u $ matched to xdecxp
xcwdp decp vss cparasitic c=2f
xcwdn decn vss cparasitic c=2f

* compare the diode currents into the full-swing node
xbufn bufref decn vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=3.68u pd=3.68u $ copy of the decn diode
xbufp full decp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=3.68u pd=3.68u $ copy of the decp diode
xbufrefn bufref bufref vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u $ mirror for the pull-down
xbufoutn full bufref vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u $ matched to xbufrefn
xfulloff full pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.98u pd=0.98u $ parks the node low
xcwbr bufref vss cparasitic c=1f
xcwf full vss cparasitic c=1f

* gate with power-down
* The input from the full-swing node is skewed towards its NMOS, so the gate trips near the
* balance level of that node (the mirror diode voltage) and the finite buffer gain adds less offset.
xnandpa gated full vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u $ weak, sets the low threshold
xnandpb gated pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u $ holds gated high in power-down
xnandna gated full nandmid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u $ strong, sets the low threshold
xnandnb nandmid pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u $ stacked with xnandna
xcwg gated vss cparasitic c=1f

* drive the output
xoutp out gated vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u $ 120 fF of leg drivers
xoutn out gated vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u $ balances the pull-up

.ends comparator
