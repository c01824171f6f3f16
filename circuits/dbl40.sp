.subckt dbl40 in_p in_n out vdd vss ib

* FOLLOWERS
XQf1 vdd in_p emit_p vss npn13G2 Nx=2 ; 2 mA, near peak fT, slew peaks drop 0.2 V in rcx + rci
XQf2 vdd in_n emit_n vss npn13G2 Nx=2 ; matched to XQf1
XCc1 emit_p base_p vss cap_rfcmim w=14u l=14u wfeed=2u ; 300 fF, eight times the push-push base
XCc2 emit_n base_n vss cap_rfcmim w=14u l=14u wfeed=2u ; matched to XCc1
XCw1 emit_p vss cparasitic c=4f ; wire estimate
XCw2 emit_n vss cparasitic c=4f ; wire estimate

* PUSH-PUSH BASE BIAS, 0.2 V UNDER THE RAIL
XRb vdd bias vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm carrying the leg
XCb bias vss cap_cmim w=16u l=16u ; 380 fF, tau 0.8 ns with XRb
XRf1 bias base_p vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm feed, tau 0.6 ns with XCc1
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

* MIRROR, 4 um over 4 um unit stacks at 107.5 uA, 860 uA branch
* Eight separate unit stacks, so that their lengths are drawn apart and average.
XMd1 ib ib diode1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit diode
XMdf1 diode1 ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit footer
XMd2 ib ib diode2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMd1
XMdf2 diode2 ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdf1
XMd3 ib ib diode3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMd1
XMdf3 diode3 ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdf1
XMd4 ib ib diode4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMd1
XMdf4 diode4 ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdf1
XMd5 ib ib diode5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMd1
XMdf5 diode5 ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdf1
XMd6 ib ib diode6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMd1
XMdf6 diode6 ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdf1
XMd7 ib ib diode7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMd1
XMdf7 diode7 ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdf1
XMd8 ib ib diode8 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMd1
XMdf8 diode8 ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdf1
XMlt bias vdd leg_top vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeps the leg under 1.65 V in power-down, when the bias node sits at the rail
XMl leg_top ib leg vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 107.5 uA leg
XMlf leg ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; footer of the leg
XMg1 emit_p ib foot_p vss sg13_lv_nmos w=84u l=0.13u ng=21 as=16p ad=16p ps=92u pd=92u ; 21 units, 2.2 mA slews the 300 fF coupling into the push-push base
XMg1f foot_p ib vss vss sg13_lv_nmos w=84u l=0.13u ng=21 as=16p ad=16p ps=92u pd=92u ; footer, 21 units
XMg2 emit_n ib foot_n vss sg13_lv_nmos w=84u l=0.13u ng=21 as=16p ad=16p ps=92u pd=92u ; matched to XMg1
XMg2f foot_n ib vss vss sg13_lv_nmos w=84u l=0.13u ng=21 as=16p ad=16p ps=92u pd=92u ; matched to XMg1f
XMt common ib foot_t vss sg13_lv_nmos w=148u l=0.13u ng=37 as=28.1p ad=28.1p ps=161.7u pd=161.7u ; 37 units, 3.7 mA lifts the 40 GHz current at slow and hot
XMtf foot_t ib vss vss sg13_lv_nmos w=148u l=0.13u ng=37 as=28.1p ad=28.1p ps=161.7u pd=161.7u ; footer, 37 units
.ends dbl40
