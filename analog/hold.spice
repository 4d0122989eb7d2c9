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

.subckt hold g5 g4 g3 g2 g1 g0 gd5 gd4 gd3 gd2 gd1 gd0 hold clear ibias pd vdd vss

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

* flag any difference, and its complement
xdifferp1 differ upper vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xdifferp2 differ lower vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xdiffern1 differ upper differmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xdiffern2 differmid lower vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xagreep agree differ vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the hold driver's gates, release edge
xagreen agree differ vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the hold driver's gates, assert edge

* time the release limit while the hold is asserted
xholdnp holdn hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xholdnn holdn hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlimitclr limit holdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties the capacitor at once against the resistor
xlimitsw limitr holdn limitsrc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small against the resistor
* Mask the limit while clear is up, so that the latches stay frozen through the wake-up.
xlimitmask limitsrc clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ in series with xlimitsw, small against the resistor
xlimitwake limit clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the limit empty while clear is up
xrlimit limitr limit vss rppd w=0.5u l=410u $ 214 kOhm; with 600 fF the hold bench reads 72 ns at tt and 98 ns at ss_cold, between the slowest step and a 100 ns update
xclimit limit vss cap_cmim w=20u l=20u $ 600 fF
xfreshp fresh limit vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits the crossbar current on the slow ramp
xfreshn fresh limit vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, trip near half vdd
xpassedp passed fresh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xpassedn passed fresh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive

* release past the limit until every bit agrees
* The timeout latch is set once the limit passes and reset only by agreement, so on a fast ramp
* the latches follow the delayed bits instead of freezing again at once.
xtimeoutp1 timeoutmid agree vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
xtimeoutp2 timeout timeoutb timeoutmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
xtimeoutn1 timeout agree vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset wins over set
xtimeoutn2 timeout timeoutb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xtimeoutbp1 timeoutbmid passed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
xtimeoutbp2 timeoutb timeout timeoutbmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
xtimeoutbn1 timeoutb passed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xtimeoutbn2 timeoutb timeout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive

* drive the hold net: some bit differs, not timed out, not powered down
* Release as soon as every bit agrees, with no quiet time after. A quiet time would hide from D
* a glitch that the delay lets through by less than that time, and the trim is judged on D.
xdrivep1 drive1 agree vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.86p ad=1.86p ps=12.62u pd=12.62u $ three in series, six latches and a long net
xdrivep2 drive2 timeout drive1 vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.86p ad=1.86p ps=12.62u pd=12.62u $ three in series, six latches and a long net
xdrivep3 hold pd drive2 vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.86p ad=1.86p ps=12.62u pd=12.62u $ three in series, six latches and a long net
xdriven1 hold agree vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ release edge reaches all latches at once
xdriven2 hold timeout vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ release edge reaches all latches at once
xdriven3 hold pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static clamp only

* time the wake-up from power-down
* A copy of the bias tree's line empties the wake capacitor from vdd. The current only flows once the
* line has come up, so the timer starts with the bias tree and then lasts C dV / I beyond it.
xpdbp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static line
xpdbn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static line
xwakepre wake pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refills the capacitor in power-down
xwakesink wake ibias vss vss sg13_lv_nmos w=0.44u l=6u ng=1 as=0.15p ad=0.15p ps=1.56u pd=1.56u $ a fifth of a bias tree unit, long like the tree's own devices
xcwake wake vss cap_cmim w=12u l=12u $ 216 fF; clear falls 193 to 229 ns after PD falls (hold bench), the comparators settle in 99 to 138 ns (pd bench)
xtimedp timed wake vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits the crossbar current on the slow ramp
xtimedn timed wake vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, trip near half vdd

* clear the latches from power-down until the timer has run and the hold is open
* clear is set by PD and reset by timed, holdn and pdb together, and awake keeps it reset until the
* next power-down. With the limit masked, holdn rises only once every bit agrees, so the latches
* are open on a settled code when clear falls.
xclearp1 clearup awake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ in series with each of the three below, six output stages
xclearp2 clear timed clearup vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six output stages
xclearp3 clear holdn clearup vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six output stages
xclearp4 clear pdb clearup vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six output stages
xclearn1 clear timed clearmid1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series
xclearn2 clearmid1 holdn clearmid2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series
xclearn3 clearmid2 pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series
xclearn4 clear awake vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps clear low once awake
xawakep1 awakemid pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xawakep2 awake clear awakemid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xawaken1 awake pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xawaken2 awake clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive

* add wire loads
xcw5 differ5 vss cparasitic c=1f
xcw4 differ4 vss cparasitic c=1f
xcw3 differ3 vss cparasitic c=1f
xcw2 differ2 vss cparasitic c=1f
xcw1 differ1 vss cparasitic c=1f
xcw0 differ0 vss cparasitic c=1f
xcwu upper vss cparasitic c=1f
xcwl lower vss cparasitic c=1f
xcwd differ vss cparasitic c=2f
xcwa agree vss cparasitic c=3f
xcwf fresh vss cparasitic c=1f
xcwp passed vss cparasitic c=1f
xcwt timeout vss cparasitic c=1f
xcwtb timeoutb vss cparasitic c=1f
xcwhn holdn vss cparasitic c=1f
xcwh hold vss cparasitic c=10f
xcwpb pdb vss cparasitic c=1f
xcwwk wake vss cparasitic c=2f
xcwtd timed vss cparasitic c=1f
xcwaw awake vss cparasitic c=1f
xcwc clear vss cparasitic c=2f
.ends hold
