.subckt dbl40 in_p in_n out vdd vss ib

* FOLLOWERS
XQf1 vdd in_p emit_p vss npn13G2 Nx=2 ; 1.25 mA, slew peaks near 4 mA drop 0.2 V in rcx + rci
XQf2 vdd in_n emit_n vss npn13G2 Nx=2 ; matched to XQf1
XCc1 emit_p base_p vss cap_rfcmim w=10u l=10u wfeed=2u ; 150 fF, 53 ohm at 20 GHz
XCc2 emit_n base_n vss cap_rfcmim w=10u l=10u wfeed=2u ; matched to XCc1
XCw1 emit_p vss cparasitic c=4f ; wire estimate
XCw2 emit_n vss cparasitic c=4f ; wire estimate

* PUSH-PUSH BASE BIAS, 0.2 V UNDER THE RAIL
XRb vdd bias vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm carrying the 100 uA leg
XCb bias vss cap_cmim w=16u l=16u ; 380 fF, tau 0.8 ns with XRb
XRf1 bias base_p vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm feed, tau 0.3 ns with XCc1
XRf2 bias base_n vss rppd w=1u l=7.45u b=0 m=1 ; matched to XRf1

* PUSH-PUSH PAIR
XQp1 out base_p common vss npn13G2 Nx=4 ; 5 mA pulses drop about 0.13 V in rcx + rci
XQp2 out base_n common vss npn13G2 Nx=4 ; matched to XQp1
XCw3 out vss cparasitic c=8f ; joined collectors to xfmr40
XCw4 base_p vss cparasitic c=3f ; wire estimate
XCw5 base_n vss cparasitic c=3f ; wire estimate
XCw6 common vss cparasitic c=5f ; wire to the bypass cells

* EMITTER BYPASS
* Three 1 pF cells in parallel: one 3 pF plate would resonate near 20 GHz on its feed inductance.
XCe1 common vss vss cap_rfcmim w=26u l=26u wfeed=5u ; 1 pF
XCe2 common vss vss cap_rfcmim w=26u l=26u wfeed=5u ; matched to XCe1
XCe3 common vss vss cap_rfcmim w=26u l=26u wfeed=5u ; matched to XCe1

* MIRROR, 4 um over 4 um unit stack at 100 uA
XMd ib ib diode vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit diode
XMdf diode ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit footer
XMl bias ib leg vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 100 uA leg
XMlf leg ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; footer of the leg
XMg1 emit_p ib foot_p vss sg13_lv_nmos w=52u l=0.13u ng=13 as=9.9p ad=9.9p ps=57u pd=57u ; 13 units, 1.25 mA at 0.65 V
XMg1f foot_p ib vss vss sg13_lv_nmos w=52u l=0.13u ng=13 as=9.9p ad=9.9p ps=57u pd=57u ; footer, 13 units
XMg2 emit_n ib foot_n vss sg13_lv_nmos w=52u l=0.13u ng=13 as=9.9p ad=9.9p ps=57u pd=57u ; matched to XMg1
XMg2f foot_n ib vss vss sg13_lv_nmos w=52u l=0.13u ng=13 as=9.9p ad=9.9p ps=57u pd=57u ; matched to XMg1f
XMt common ib foot_t vss sg13_lv_nmos w=108u l=0.13u ng=27 as=20.5p ad=20.5p ps=118u pd=118u ; 27 units, 2.5 mA at the 0.45 V emitter node
XMtf foot_t ib vss vss sg13_lv_nmos w=108u l=0.13u ng=27 as=20.5p ad=20.5p ps=118u pd=118u ; footer, 27 units
.ends dbl40
