.subckt dbl80 in_p in_n out vdd vss ib

* MIRROR STACK
XMd ib ib nd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit diode, narrow to keep generator drains small
XMf nd ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit footer

* PUSH-PUSH BIAS
XRbias vdd bias vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm, 0.2 V under vdd at 100 uA
XMl bias ib nl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1x, 100 uA leg
XMlf nl ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1x footer
XCbias bias vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF, tau 0.5 ns with XRbias

* FOLLOWERS
* The follower sees the inductive centre-tapped secondary at its base and a capacitive load at its
* emitter, which gives it a negative input resistance. Without XRs1 and XRs2 the pair oscillated in
* common mode near 57 GHz.
XCw1 in_p vss cparasitic c=5f ; wire estimate
XCw2 in_n vss cparasitic c=5f ; wire estimate
XRs1 in_p fb_p vss rppd w=2u l=0.9u b=0 m=1 ; 150 ohm, input resistance positive above 35 GHz
XRs2 in_n fb_n vss rppd w=2u l=0.9u b=0 m=1 ; matches XRs1
XQ1 vdd fb_p ef_p vss npn13G2 Nx=3 ; 1.2 mA a unit for fT at 125 C, light load on xfmr40
XQ2 vdd fb_n ef_n vss npn13G2 Nx=3 ; matches XQ1
XM1 ef_p ib g1 vss sg13_lv_nmos w=35u l=0.13u ng=18 as=6.94p ad=5.95p ps=48.1u pd=41.2u ; 35x, 3.6 mA, slews the emitter node at 39 GHz and 0.2 V
XM1f g1 ib vss vss sg13_lv_nmos w=35u l=0.13u ng=18 as=6.94p ad=5.95p ps=48.1u pd=41.2u ; 35x footer
XM2 ef_n ib g2 vss sg13_lv_nmos w=35u l=0.13u ng=18 as=6.94p ad=5.95p ps=48.1u pd=41.2u ; matches XM1
XM2f g2 ib vss vss sg13_lv_nmos w=35u l=0.13u ng=18 as=6.94p ad=5.95p ps=48.1u pd=41.2u ; matches XM1f
XCw3 ef_p vss cparasitic c=5f ; wire estimate
XCw4 ef_n vss cparasitic c=5f ; wire estimate

* COUPLING
XC1 ef_p pb_p vss cap_rfcmim w=16u l=16u wfeed=2u ; 380 fF, ten times the base, bottom plate on the base side
XC2 ef_n pb_n vss cap_rfcmim w=16u l=16u wfeed=2u ; matches XC1
XR1 bias pb_p vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm base feed
XR2 bias pb_n vss rppd w=1u l=7.45u b=0 m=1 ; matches XR1
XCw5 pb_p vss cparasitic c=5f ; wire estimate
XCw6 pb_n vss cparasitic c=5f ; wire estimate

* PUSH-PUSH PAIR
XQ3 out pb_p tail vss npn13G2 Nx=4 ; smallest base load, 26 ohm collector at a 5 mA pulse
XQ4 out pb_n tail vss npn13G2 Nx=4 ; matches XQ3
XCw7 out vss cparasitic c=5f ; wire estimate
XCw8 tail vss cparasitic c=5f ; wire estimate

* TAIL
XM3 tail ib g3 vss sg13_lv_nmos w=29u l=0.13u ng=14 as=5.634p ad=4.93p ps=38.58u pd=33.76u ; 29x, 3.0 mA at the driven tail voltage
XM3f g3 ib vss vss sg13_lv_nmos w=29u l=0.13u ng=14 as=5.634p ad=4.93p ps=38.58u pd=33.76u ; 29x footer

* TAIL BYPASS
* One large MIM is inductive at 2f, so the bypass is eight small cells that each resonate near 82 GHz.
XCt1 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt2 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt3 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt4 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt5 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt6 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt7 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt8 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
.ends dbl80
