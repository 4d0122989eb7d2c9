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

.subckt hold g5 g4 g3 g2 g1 g0 gd5 gd4 gd3 gd2 gd1 gd0 c5 c4 c3 c2 c1 c0 hold clear ibias pd vdd vss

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

* note whether bit 0 alone differed last
* lone is set while bit 0 differs and no bit above it does, and reset as soon as a bit above it
* differs. Bit 0 is the last stage of the ripple, so an agreement reached with lone set comes after
* its comparator has answered the final upper bits, and the hold needs no quiet time after it.
xmiddlep1 middlem differ2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xmiddlep2 middle differ1 middlem vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xmiddlen1 middle differ2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xmiddlen2 middle differ1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlonebp1 loneb upper vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset edge
xlonebp2 loneb middle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset edge
xlonebp3 lonebm differ0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xlonebp4 loneb lone lonebm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xlonebn1 loneb upper lonebn1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xlonebn2 lonebn1 middle lonebn2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xlonebn3 lonebn2 differ0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xlonebn4 lonebn2 lone vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ keeps lone set, three in series
xlonep lone loneb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xlonen lone loneb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive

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

* mark the bits whose delayed copy has left the latched code
xchange5 gd5 c5 changed5 vdd vss hold_compare
xchange4 gd4 c4 changed4 vdd vss hold_compare
xchange3 gd3 c3 changed3 vdd vss hold_compare
xchange2 gd2 c2 changed2 vdd vss hold_compare
xchange1 gd1 c1 changed1 vdd vss hold_compare
xchange0 gd0 c0 changed0 vdd vss hold_compare

* open the latches at once when such a bit turns back
* A bit whose copy has already changed and whose gray bit now differs from it again carried a glitch
* that outlasted the delay. The latches open so that D shows it, whatever the quiet time, and close
* again as soon as the latch has taken the copy, because the bit is then no longer marked. Clear
* blocks it through the wake-up, where the comparators' first codes must stay hidden.
xupokp1 upokm1 differ5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xupokp2 upokm1 changed5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xupokp3 upokm2 differ4 upokm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xupokp4 upokm2 changed4 upokm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xupokp5 upok differ3 upokm2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xupokp6 upok changed3 upokm2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xupokn1 upok differ5 upokn5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xupokn2 upokn5 changed5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xupokn3 upok differ4 upokn4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xupokn4 upokn4 changed4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xupokn5 upok differ3 upokn3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xupokn6 upokn3 changed3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowokp1 lowokm1 differ2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xlowokp2 lowokm1 changed2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xlowokp3 lowokm2 differ1 lowokm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xlowokp4 lowokm2 changed1 lowokm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xlowokp5 lowok differ0 lowokm2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xlowokp6 lowok changed0 lowokm2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three pairs in series
xlowokn1 lowok differ2 lowokn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowokn2 lowokn2 changed2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowokn3 lowok differ1 lowokn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowokn4 lowokn1 changed1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowokn5 lowok differ0 lowokn0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xlowokn6 lowokn0 changed0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xescapep1 escapem upok vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ in series with clear
xescapep2 escapem lowok vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ in series with clear
xescapep3 escape clear escapem vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
xescapen1 escape upok escapen vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xescapen2 escapen lowok vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xescapen3 escape clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive

* time the quiet time from the first lasting agreement of each hold
* The quiet node charges while every bit agrees and is emptied at once by a difference. An
* agreement that has lasted as long as the agreed copy's delay sets started, which keeps the node
* charging through a late decision and is reset only once the hold has fallen. The agreements
* between ripple stages, a few tenths of a nanosecond, end before the copy rises and do not count.
* The copy is held low while the hold is low, so the agreement of the rest before a step cannot
* count for a ripple stage's agreement just after the hold rises.
xagreedbp agreedb agree vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, slow copy of agree
xagreedbh agreedb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the copy while the hold is low
xagreedbn agreedb agree agreedbm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, slow copy of agree
xagreedbg agreedbm hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ in series with the slow device, small against it
xagreedp agreed agreedb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, slow copy of agree
xagreedn agreed agreedb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, slow copy of agree
xcagreedb agreedb vss cparasitic c=5f
xcagreed agreed vss cparasitic c=5f
xstartbp1 startbm started vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xstartbp2 startedb hold startbm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xstartbp3 startedb agree startbm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xstartbp4 startedb agreed startbm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xstartbn1 startedb hold startbn1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xstartbn2 startbn1 agree startbn2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xstartbn3 startbn2 agreed vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xstartbn4 startedb started vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xstartp1 startm startedb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xstartp2 started holdn startm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xstartn1 started startedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xstartn2 started holdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xchargep1 chargem agree vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xchargep2 chargeb started chargem vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, logic drive
xchargen1 chargeb agree vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xchargen2 chargeb started vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xquietclr quiet chargeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the capacitor at once against the resistor
xquietsw quietr chargeb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small against the resistor
xrquiet quietr quiet vss rppd w=0.5u l=50u $ 26 kOhm with 150 fF, a margin over a step's last decision after agreement
xcquiet quiet vss cap_cmim w=10u l=10u $ 150 fF
xbusyp busy quiet vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits the crossbar current on the slow ramp
xbusyn busy quiet vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, trip near half vdd

* arm the quiet time only after a rest
* The rest node charges while the hold is low and is emptied while it is asserted; armed copies its
* trip while the hold is low and keeps it through the hold. A code of a fast ramp follows the last
* one within the rest time and is released as soon as its bits agree, while a step from a settled
* input gets the quiet time.
xrestsw restr hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small against the resistor
xrestclr rest hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties the capacitor within a nanosecond
xrrest restr rest vss rppd w=0.5u l=190u $ 97 kOhm with 150 fF, 9.7 ns at tt (hold bench), above the few ns between a fast ramp's codes and below the 20 ns a settled step rests
xcrest rest vss cap_cmim w=10u l=10u $ 150 fF
xrestlessp restless rest vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits the crossbar current on the slow ramp
xrestlessn restless rest vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, trip near half vdd
xrestedp rested restless vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xrestedn rested restless vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xarmbp1 armbm1 rested vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two pairs in series
xarmbp2 armbm1 holdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two pairs in series
xarmbp3 armedb armed armbm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two pairs in series
xarmbp4 armedb hold armbm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two pairs in series
xarmbn1 armedb rested armbn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xarmbn2 armbn1 holdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xarmbn3 armedb armed armbn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xarmbn4 armbn2 hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive
xarmedp armed armedb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xarmedn armed armedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic drive

* skip the quiet time once an agreement reached with lone set has lasted the arm time
* The agreements between ripple stages, with lone set by a glitch of G0, end before started rises, so
* they neither release the hold nor disarm the step's quiet time.
xskipbp1 skipb lone vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xskipbp2 skipb started vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic drive
xskipbn1 skipb lone skipbm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled
xskipbn2 skipbm started vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, doubled

* request the hold while a bit differs, and keep it through an armed quiet time unless it is skipped
xrequestp1 requestm differ vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ in series with the four
xrequestp2 requestb hold requestm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the hold driver's gates
xrequestp3 requestb busy requestm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the hold driver's gates
xrequestp4 requestb armed requestm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the hold driver's gates
xrequestp5 requestb skipb requestm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the hold driver's gates
xrequestn1 requestb differ vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ assert edge
xrequestn2 requestb hold requestn1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ four in series
xrequestn3 requestn1 busy requestn2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ four in series
xrequestn4 requestn2 armed requestn3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ four in series
xrequestn5 requestn3 skipb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ four in series

* drive the hold net: requested, no bit turned back, not timed out, not powered down
xdrivep1 drive1 requestb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.48p ad=2.48p ps=16.62u pd=16.62u $ four in series, six latches and a long net
xdrivep2 drive2 escape drive1 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.48p ad=2.48p ps=16.62u pd=16.62u $ four in series, six latches and a long net
xdrivep3 drive3 timeout drive2 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.48p ad=2.48p ps=16.62u pd=16.62u $ four in series, six latches and a long net
xdrivep4 hold pd drive3 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.48p ad=2.48p ps=16.62u pd=16.62u $ four in series, six latches and a long net
xdriven1 hold requestb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ release edge reaches all latches at once
xdriven2 hold escape vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ release edge reaches all latches at once
xdriven3 hold timeout vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ release edge reaches all latches at once
xdriven4 hold pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static clamp only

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
xcwm middle vss cparasitic c=1f
xcwlb loneb vss cparasitic c=1f
xcwln lone vss cparasitic c=1f
xcwsk skipb vss cparasitic c=1f
xcwd differ vss cparasitic c=2f
xcwa agree vss cparasitic c=3f
xcwch5 changed5 vss cparasitic c=1f
xcwch4 changed4 vss cparasitic c=1f
xcwch3 changed3 vss cparasitic c=1f
xcwch2 changed2 vss cparasitic c=1f
xcwch1 changed1 vss cparasitic c=1f
xcwch0 changed0 vss cparasitic c=1f
xcwuo upok vss cparasitic c=1f
xcwlo lowok vss cparasitic c=1f
xcwe escape vss cparasitic c=1f
xcwsb startedb vss cparasitic c=1f
xcwst started vss cparasitic c=1f
xcwq quiet vss cparasitic c=1f
xcwcb chargeb vss cparasitic c=1f
xcwrs rest vss cparasitic c=1f
xcwrl restless vss cparasitic c=1f
xcwrd rested vss cparasitic c=1f
xcwab armedb vss cparasitic c=1f
xcwar armed vss cparasitic c=1f
xcwbz busy vss cparasitic c=1f
xcwrq requestb vss cparasitic c=2f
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
