.subckt dbl80 in_p in_n out vdd vss ib

* MIRROR STACK, 100 UA UNITS
* ib is the cascode line and mirror the footer line one resistor drop below it, so every
* footer works at the drain voltage of the reference footer whatever its own drain does.
XRm ib mirror vss rppd w=1u l=5.77u b=0 m=1 ; 1.5 kOhm, puts the footer drains near 0.25 V
XMd mirror ib nd vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; unit cascode, against the 1.5 pF gate budget and the 0.3 V core tail
XMf nd mirror vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit footer, short for low leakage

* PUSH-PUSH BIAS
XRbias vdd bias vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm, 0.2 V under vdd at 100 uA
XMl bias vdd leg_top vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeps the leg cascode under 1.65 V in power-down
XMlc leg_top ib nl vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; one unit, 100 uA leg
XMlf nl mirror vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; footer of the leg
XCbias bias vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF, tau 0.5 ns with XRbias

* FOLLOWERS
* The follower generators have no cascode: its headroom would cut the current at the trough of
* the 0.3 V swing on the emitter node, where the follower must sink the most.
* The follower sees the inductive centre-tapped secondary at its base and a capacitive load at its
* emitter, which gives it a negative input resistance. Without XRs1 and XRs2 the pair oscillated in
* common mode near 57 GHz.
XRs1 in_p fb_p vss rppd w=2u l=0.9u b=0 m=1 ; 150 ohm, input resistance positive above 35 GHz
XRs2 in_n fb_n vss rppd w=2u l=0.9u b=0 m=1 ; matches XRs1
XQ1 vdd fb_p ef_p vss npn13G2 Nx=3 ; 1.2 mA a unit for fT at 125 C, light load on xfmr40
XQ2 vdd fb_n ef_n vss npn13G2 Nx=3 ; matches XQ1
XM1 ef_p vdd t1 vss sg13_lv_nmos w=48u l=0.13u ng=24 as=10.3p ad=9.1p ps=66.3u pd=57.1u ; narrow drain on the emitter node, gate on the rail
XM1f t1 mirror vss vss sg13_lv_nmos w=192u l=0.13u ng=48 as=38.9p ad=36.5p ps=227.4u pd=210.2u ; 48 units, 5.7 mA at typical, as the footer sits 0.3 V above the reference footer's drain
XM2 ef_n vdd t2 vss sg13_lv_nmos w=48u l=0.13u ng=24 as=10.3p ad=9.1p ps=66.3u pd=57.1u ; matches XM1
XM2f t2 mirror vss vss sg13_lv_nmos w=192u l=0.13u ng=48 as=38.9p ad=36.5p ps=227.4u pd=210.2u ; matches XM1f

* COUPLING
XC1 ef_p pb_p vss cap_rfcmim w=16u l=16u wfeed=2u ; 380 fF, ten times the base, bottom plate on the base side
XC2 ef_n pb_n vss cap_rfcmim w=16u l=16u wfeed=2u ; matches XC1
XR1 bias pb_p vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm base feed
XR2 bias pb_n vss rppd w=1u l=7.45u b=0 m=1 ; matches XR1

* PUSH-PUSH PAIR
XQ3 out pb_p tail vss npn13G2 Nx=4 ; smallest base load, 26 ohm collector at a 5 mA pulse
XQ4 out pb_n tail vss npn13G2 Nx=4 ; matches XQ3

* TAIL
XM3 tail ib g3 vss sg13_lv_nmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u ; 30 units, 3.0 mA
XM3f g3 mirror vss vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u ; footer, 30 units

* TAIL BYPASS
* One large MIM is inductive at 2f, so the bypass is small cells that each resonate near 82 GHz.
* Two cells, not eight: with 2 pF the tail node lagged the drive as the tone came on, and the
* push-push pair overshot to 1.66 V of VCE at fast and cold.
XCt1 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt2 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; matches XCt1
.ends dbl80
