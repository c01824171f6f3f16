.subckt inbuf in_p in_n out_p out_n vdd vss ib

* TERMINATION AND COUPLING
XRt in_p in_n vss rppd w=4u l=1.3u b=0 m=1 ; 100 ohm differential
XCc1 in_p base_p vss cap_rfcmim w=14u l=14u wfeed=2u ; 300 fF, 26 ohm at 20 GHz against about 400 ohm of base
XCc2 in_n base_n vss cap_rfcmim w=14u l=14u wfeed=2u ; matched to XCc1

* BASE BIAS, 0.2 V UNDER THE RAIL
XRb vdd bias vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm carrying the leg
XCb bias vss cap_cmim w=16u l=16u ; 380 fF, tau 0.8 ns with XRb
XRf1 bias base_p vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm feed, 20 times the termination
XRf2 bias base_n vss rppd w=1u l=7.45u b=0 m=1 ; matched to XRf1

* PAIR
XQ1 out_p base_p tail vss npn13G2 Nx=4 ; 4 mA peaks drop 0.1 V in rcx + rci
XQ2 out_n base_n tail vss npn13G2 Nx=4 ; matched to XQ1
XCw1 out_p vss cparasitic c=6f ; collector wiring to xfmr20
XCw2 out_n vss cparasitic c=6f ; as XCw1
XCw3 base_p vss cparasitic c=3f ; wire estimate
XCw4 base_n vss cparasitic c=3f ; wire estimate

* MIRROR, 107.5 uA UNITS, 430 uA BRANCH
* ib is the cascode line and mirror the footer line one resistor drop below it, so every
* footer works at the drain voltage of the reference footer whatever its own drain does.
XRm ib mirror vss rppd w=4u l=5.769u b=0 m=1 ; 375 ohm, puts the footer drains near 0.25 V
XRd mirror drop vss rppd w=4u l=1.923u b=0 m=1 ; 125 ohm dummy drop, centres the copy error over the tail's corner range
XMd1 drop ib diode1 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; unit cascode, wide for the 0.28 V tail at slow and cold
XMdf1 diode1 mirror vss vss sg13_lv_nmos w=8u l=0.36u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; unit footer of 8 by 0.36 um, 2.9 um2 for the match
XMd2 drop ib diode2 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; as XMd1
XMdf2 diode2 mirror vss vss sg13_lv_nmos w=8u l=0.36u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMdf1
XMd3 drop ib diode3 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; as XMd1
XMdf3 diode3 mirror vss vss sg13_lv_nmos w=8u l=0.36u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMdf1
XMd4 drop ib diode4 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; as XMd1
XMdf4 diode4 mirror vss vss sg13_lv_nmos w=8u l=0.36u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMdf1
XMl bias vdd leg_top vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeps the leg cascode under 1.65 V in power-down
XMlc leg_top ib leg vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; one unit, 107.5 uA leg
XCl leg_top vss cap_cmim w=4u l=4u ; 24 fF, holds the floating node under the rail when the branch line rises
XMlf leg mirror vss vss sg13_lv_nmos w=8u l=0.36u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one unit footer
XMt tail ib foot vss sg13_lv_nmos w=640u l=0.13u ng=80 as=124p ad=121.6p ps=687u pd=670.4u ; 40 units, 4.3 mA
XMtf foot mirror vss vss sg13_lv_nmos w=320u l=0.36u ng=40 as=57.8p ad=54.4p ps=388.5u pd=373.6u ; footer, 40 units
.ends inbuf
