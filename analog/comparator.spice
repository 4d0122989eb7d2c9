* ROTAC comparator

.subckt comparator inp inn out ibias pd vdd vss

* invert power-down
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static line
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static line

* receive bias
xbias ibias ibias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ five 1 uA units, line near vdd - 0.5 V
xbiasoff ibias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds the line at vdd

* mirror the NMOS bias line
xrefsrc refgate ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units, 2 uA
xrefdiode refgate refgate vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel keeps sink mismatch low
xrefoff refgate pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds the line at vss

* feed the input pair
xtail tail ibias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u $ 32 units, 30 uA pair plus 2 uA hysteresis
xtailoff tail pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the tail and the pair's sources low in power-down

* amplify with degenerated pair
* The hysteresis current leaves one source node below its resistor, so the trip moves by that current times the resistor.
xrp tail sourcep vss rppd w=2u l=1.4u $ about 220 ohm, sets the hysteresis with the 2 uA steered current
xrn tail sourcen vss rppd w=2u l=1.4u $ matched to xrp
xinp loadp inp sourcep tail sg13_lv_pmos w=40u l=0.33u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 13 um2 for offset, short and wide for gm and low Cgs
xinn loadn inn sourcen tail sg13_lv_pmos w=40u l=0.33u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ matched to xinp
* cancel the Miller charge of the pair
* Each dummy puts the overlap capacitance of its input device onto the opposite load, so the load swing nets out at the input.
* They stand in the input pair's well, so their bulk is the tail.
xneutp loadn inp loadn tail sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ two overlaps of 20 um match one of 40 um
xneutn loadp inn loadp tail sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matched to xneutp

* load with diodes and sinks
* The sinks take a third of each side's current, so the small diodes set a higher gain without loading the node.
xdiodep loadp loadp vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA; W/L of 1 for a gain near 4, which shrinks the later stages' offset share
xdioden loadn loadn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xdiodep
xsinkp loadp refgate vss vss sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 5 uA, 10 um2 for mismatch
xsinkn loadn refgate vss vss sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ matched to xsinkp

* steer the hysteresis current
xhystsink hysttail refgate vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 uA copy of the line
xsteerp sourcep fullb hysttail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rail-driven switch
xsteern sourcen steern hysttail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rail-driven switch

* compare into the full-swing node
xdecp mirror loadp dectail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.72p ad=2.04p ps=18.72u pd=13.6u $ weak inversion, gm and tail headroom on the low load level
xdecn full loadn dectail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.72p ad=2.04p ps=18.72u pd=13.6u $ matched to xdecp
xdectail dectail refgate vss vss sg13_lv_nmos w=12u l=4u ng=3 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ 12 units of the line for 24 uA; at 80 to 175 mV it works in triode
xmirrorp mirror mirror vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ narrow for low drain load
xfullp full mirror vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to xmirrorp
* park the decision outputs in power-down
* Parked high, full reads as an input below the threshold, so the bit stays low while the bias lines
* come up after power-down instead of reading high until the decision tail conducts.
xfulloff full pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the node high
xmirroroff mirror pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the mirror gate line at vdd
xdectailoff dectail pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the decision tail low in power-down

* buffer the full-swing node at the mirror node's level
* A plain inverter tripped near half the supply, away from the mirror node's level, which moved the
* offset with the supply. The copy branch sinks what xinvp carries with its gate at the mirror node, whatever the
* decision tail gives, so the stage trips where full meets the mirror node at every corner.
xinvp fullb full vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short for a light load on full; matched to xcopyp
xinvn fullb copygate vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to xcopydiode
xcopyp copygate mirror vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the current of xinvp at the balance level
xcopydiode copygate copygate vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long enough that the pull-down follows the copy
xsteerinvp steern fullb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xsteerinvn steern fullb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xfullboff fullb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds fullb low against the parked full node

* gate with power-down
xnandpa gated fullb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output inverter
xnandpb gated pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output inverter
xnandna gated fullb nandmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair
xnandnb nandmid pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair

* drive the output
xoutp out gated vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 60 fF edges near 200 ps
xoutn out gated vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ balances the pull-up

.ends comparator
