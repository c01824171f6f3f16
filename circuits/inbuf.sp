.subckt inbuf in_p in_n out_p out_n vdd vss ib

* TERMINATION AND COUPLING
XRt in_p in_n vss rppd w=4u l=1.3u b=0 m=1 ; 100 ohm differential
XCc1 in_p base_p vss cap_rfcmim w=14u l=14u wfeed=2u ; 300 fF, 26 ohm at 20 GHz against about 400 ohm of base
XCc2 in_n base_n vss cap_rfcmim w=14u l=14u wfeed=2u ; matched to XCc1

* BASE BIAS, 0.2 V UNDER THE RAIL
XRb vdd bias vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm carrying the 100 uA leg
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

* MIRROR, 4 um over 4 um unit stack at 100 uA
XMd ib ib diode vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit diode
XMdf diode ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit footer
XMl bias ib leg vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 100 uA leg
XMlf leg ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; footer of the leg
XMt tail ib foot vss sg13_lv_nmos w=168u l=0.13u ng=42 as=31.9p ad=31.9p ps=184u pd=184u ; 42 units, 4.0 mA at the 0.45 V tail node
XMtf foot ib vss vss sg13_lv_nmos w=168u l=0.13u ng=42 as=31.9p ad=31.9p ps=184u pd=184u ; footer, 42 units
.ends inbuf
