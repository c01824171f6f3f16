.subckt dbl40 in_p in_n out vdd vss ib

* FOLLOWERS
XQf1 vdd in_p emit_p vss npn13G2 Nx=2 ; 2 mA, near peak fT, slew peaks drop 0.2 V in rcx + rci
XQf2 vdd in_n emit_n vss npn13G2 Nx=2 ; matched to XQf1
XCc1 emit_p base_p vss cap_rfcmim w=14u l=14u wfeed=2u ; 300 fF, eight times the push-push base
XCc2 emit_n base_n vss cap_rfcmim w=14u l=14u wfeed=2u ; matched to XCc1
XCw1 emit_p vss cparasitic c=4f ; wire estimate
XCw2 emit_n vss cparasitic c=4f ; wire estimate

* PUSH-PUSH BASE BIAS, 0.2 V UNDER THE RAIL
XRb vdd bias vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm carrying the 100 uA leg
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

* MIRROR, 50 uA UNITS
* ib is the cascode line and mirror the footer line one resistor drop below it, so every
* footer works at the drain voltage of the reference footer whatever its own drain does. The
* follower generators are a footer under a device with its gate on the rail, without a cascode,
* so the follower keeps its current at the trough of its swing.
XRm ib mirror vss rppd w=1u l=7.692u b=0 m=1 ; 2 kOhm, puts the footer drains near 0.25 V
XMd mirror ib diode vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; cascode, two units, wide for the 0.3 V core tail at slow and cold
XMdf diode mirror vss vss sg13_lv_nmos w=4u l=0.18u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; footer, two units, 0.18 um trades leakage against a flat output
XMl bias vdd leg_top vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeps the leg cascode under 1.65 V in power-down
XMlc leg_top ib leg vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; two units, 100 uA leg
XMlf leg mirror vss vss sg13_lv_nmos w=4u l=0.18u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; footer of the leg
XMg1 emit_p vdd top_p vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.1p ad=16.1p ps=94.5u pd=94.5u ; narrow drain on the emitter node, gate on the rail
XMg1f top_p mirror vss vss sg13_lv_nmos w=80u l=0.18u ng=40 as=15.7p ad=15.7p ps=98.9u pd=98.9u ; 40 units, 2.4 mA at typical, as the footer sits 0.3 V above the reference footer's drain
XMg2 emit_n vdd top_n vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.1p ad=16.1p ps=94.5u pd=94.5u ; matched to XMg1
XMg2f top_n mirror vss vss sg13_lv_nmos w=80u l=0.18u ng=40 as=15.7p ad=15.7p ps=98.9u pd=98.9u ; matched to XMg1f
XMt common ib foot_t vss sg13_lv_nmos w=420u l=0.13u ng=70 as=82.3p ad=79.8p ps=464.2u pd=446.6u ; 70 units, 3.5 mA lifts the 40 GHz current at slow and hot
XMtf foot_t mirror vss vss sg13_lv_nmos w=140u l=0.18u ng=70 as=27.4p ad=26.6p ps=173u pd=166.6u ; footer, 70 units
.ends dbl40
