* ROTAC comparator with a decision stage

.subckt comparator_decision inp inn out ibias pd vdd vss

* invert power-down
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* receive bias
xbias ibias ibias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ five 1 uA units
xbiasoff ibias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcwb ibias vss cparasitic c=3f

* mirror the NMOS bias line
xrefsrc refgate ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units, 2 uA
xrefdiode refgate refgate vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefoff refgate pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcwr refgate vss cparasitic c=3f

* first preamplifier
xtail tail ibias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u $ 32 units, 16 uA a side
xtailoff tail pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcwt tail vss cparasitic c=5f
xinp x1n inp tail tail sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 20 um2 for offset
xinn x1p inn tail tail sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ matched to xinp
* Each dummy puts the overlap capacitance of its input device onto the opposite load, so the load swing nets out at the input.
xneutp x1p inp x1p x1p sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ two overlaps of 20 um match one of 40 um
xneutn x1n inn x1n x1n sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matched to xneutp
* The diodes carry the whole side current, so the node stays bounded when the pair switches fully.
xdiodep x1p x1p vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ gain near 2.4, level under 0.6 V for the pair's headroom
xdioden x1n x1n vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to xdiodep
xoff1p x1p pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff1n x1n pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcw1p x1p vss cparasitic c=2f
xcw1n x1n vss cparasitic c=2f

* second preamplifier
xtail2 tail2 refgate vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ eight units, 16 uA
xtail2off tail2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcwt2 tail2 vss cparasitic c=2f
xpre2p y2n x1p tail2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small, because its gate loads the first stage
xpre2n y2p x1n tail2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xpre2p
xload2p y2p y2p vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gain near 2.3, level low enough for the decision tail
xload2n y2n y2n vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xload2p
xoff2p y2p pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff2n y2n pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcw2p y2p vss cparasitic c=2f
xcw2n y2n vss cparasitic c=2f

* decide
* The steered current leaves one source node below its resistor, so the trip moves by that current times the resistor.
xdectail dectail ibias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ 16 units, 16 uA
xdecoff dectail pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcwdt dectail vss cparasitic c=2f
xrdp dectail decsp vss rppd w=0.5u l=2.4u $ about 1.4 kOhm, sets the hysteresis with the 2 uA steered current
xrdn dectail decsn vss rppd w=0.5u l=2.4u $ matched to xrdp
xdecp zn y2p decsp dectail sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdecn zp y2n decsn dectail sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xdecp
xcwdsp decsp vss cparasitic c=1f
xcwdsn decsn vss cparasitic c=1f
* A cross-coupled pair above 0.7 of the diode added a hysteresis of its own that grows with temperature.
xdiodezp zp zp vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiodezn zn zn vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xdiodezp
xcrossp zp zn vss vss sg13_lv_nmos w=0.7u l=0.3u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 0.7 of the diode
xcrossn zn zp vss vss sg13_lv_nmos w=0.7u l=0.3u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ matched to xcrossp
xoffzp zp pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffzn zn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcwzp zp vss cparasitic c=1f
xcwzn zn vss cparasitic c=1f

* steer the hysteresis current
xhystsink hysttail refgate vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 uA copy of the line
xsteerp decsp fullt hysttail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rail-driven switch
xsteern decsn fullb hysttail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rail-driven switch
xcwht hysttail vss cparasitic c=1f

* convert to one node
xdstail dstail ibias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ ten units, 10 uA
xdsoff dstail pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdsp mirror zp dstail vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short for a light load on the decision nodes
xdsn full zn dstail vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xdsp
xmirrorn mirror mirror vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfulln full mirror vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xmirrorn
xmirroroff mirror pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfulloff full pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcwds dstail vss cparasitic c=1f
xcwm mirror vss cparasitic c=1f
xcwf full vss cparasitic c=1f

* buffer the single node at the mirror level
* The pull-up copies what an equal NMOS carries with its gate at the mirror node, so the stage trips where full meets that node.
xinvn fullb full vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to xcopyn
xinvp fullb copygate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xcopyp
xcopyn copygate mirror vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcopyp copygate copygate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopyoff copygate pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfullbon fullb pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds fullb high in power-down, so fullt and the steering sit low
xinv2p fullt fullb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2n fullt fullb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcwcg copygate vss cparasitic c=1f
xcwfb fullb vss cparasitic c=1f
xcwft fullt vss cparasitic c=1f

* detect a working second stage
* While the bias lines come up, the second-stage loads sit at or above vdd and the decision stage is off, so its
* nodes balance and the output could read high. The bit is released only once either load conducts, and power-down holds it low.
xreadyp ready y2p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreadyn ready y2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreadysink ready refgate vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, about 0.6 uA
xreadyoff ready pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcwready ready vss cparasitic c=1f

* gate with readiness
xnandpa gated fullt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandpb gated ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandna gated fullt nandmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandnb nandmid ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcwg gated vss cparasitic c=1f

* drive the output
xoutp out gated vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 60 fF edges near 200 ps
xoutn out gated vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ balances the pull-up

.ends comparator_decision
