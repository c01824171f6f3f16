.subckt pa in_p in_n out_p out_n vcc vss ib

* BIAS STACK, 107.5 uA UNITS, 430 uA BRANCH
* ib is the cascode line and mirror the footer line one resistor drop below it, so every
* footer works at the drain voltage of the reference footer whatever its own drain does.
XRm ib mirror vss rppd w=4u l=5.769u b=0 m=1 ; 375 ohm, puts the footer drains near 0.37 V, the tail has room
XMd1 mirror ib sd1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; unit cascode
XMf1 sd1 mirror vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit footer of 4 by 0.26 um, 1 um2 for the match
XMd2 mirror ib sd2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as XMd1
XMf2 sd2 mirror vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMf1
XMd3 mirror ib sd3 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as XMd1
XMf3 sd3 mirror vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMf1
XMd4 mirror ib sd4 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as XMd1
XMf4 sd4 mirror vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMf1

* TAIL GENERATOR
XMt tail ib st vss sg13_lv_nmos w=840u l=0.13u ng=280 as=160.7p ad=159.6p ps=954.8u pd=946.4u ; 140 units, 15 mA
XMtf st mirror vss vss sg13_lv_nmos w=560u l=0.26u ng=140 as=96.2p ad=95.2p ps=751u pd=747.2u ; 140 footer units

* TAIL BYPASS
* With only the generator's drain capacitance on the tail, the common mode of the
* pair oscillates near 85 GHz against the half windings of xfmr80 in its bases.
* These cells hold the tail down at that frequency and leave the differential mode alone.
XCe1 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; 75 fF cells, self-resonant above 2f
XCe2 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; fourteen cells damp a kick within 100 ps
XCe3 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe4 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe5 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe6 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe7 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe8 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe9 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe10 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe11 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe12 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe13 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1
XCe14 tail vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCe1

* COMMON-EMITTER PAIR
XQ1 x_p in_p tail vss npn13G2 Nx=8 ; 0.9 mA an emitter, smaller pairs lose more to rb than they gain in fT
XQ2 x_n in_n tail vss npn13G2 Nx=8 ; matches XQ1

* CASCODE PAIR
XQ3 out_p cb x_p vss npn13G2 Nx=10 ; 14 mA peak drops 0.15 V in rcx+rci, least VBE under the CE collectors
XQ4 out_n cb x_n vss npn13G2 Nx=10 ; matches XQ3

* CASCODE BASE FEED
XRb vcc cb vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm, as XRt80, so the base current drops 0.14 V at slow and hot and the cascode keeps its room
XCb1 cb vss vss cap_rfcmim w=7u l=7u wfeed=2u ; 150 fF with XCb2, a feed tau of 0.3 ns
XCb2 cb vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCb1

* SECOND-HARMONIC TRAP
* Each collector gets a 7 um MIM that self-resonates just above the 2f band. It shorts
* the common-mode 2f current of the switched pair, which would otherwise ring on the
* half windings of the output primary and add 0.3 V to the collector peaks.
* xfmr_out counts these cells in its primary tuning (cp).
XCt1 out_p vss vss cap_rfcmim w=7u l=7u wfeed=2u ; 75 fF, series resonance 168 GHz
XCt2 out_n vss vss cap_rfcmim w=7u l=7u wfeed=2u ; matches XCt1

* WIRE LOAD
XCw1 in_p vss cparasitic c=5f ; wire estimate
XCw2 in_n vss cparasitic c=5f ; wire estimate
XCw3 x_p vss cparasitic c=5f ; wire estimate
XCw4 x_n vss cparasitic c=5f ; wire estimate
XCw5 out_p vss cparasitic c=5f ; wire estimate
XCw6 out_n vss cparasitic c=5f ; wire estimate
XCw7 cb vss cparasitic c=5f ; wire estimate
.ends pa
