.subckt dbl80 in_p in_n out vdd vss ib

* MIRROR STACKS, 430 uA BRANCH
* Every footer is twice its top device, so the stacks need less gate and the ib line sits low
* enough for the bank's cascode at slow and hot with 110 uA of reference.
XMd1 ib ib nd1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit diode, narrow so the generators stay small
XMf1 nd1 ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit footer, twice the diode
XMd2 ib ib nd2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; four unit stacks take the branch
XMf2 nd2 ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1
XMd3 ib ib nd3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMd2
XMf3 nd3 ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1
XMd4 ib ib nd4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMd2
XMf4 nd4 ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1

* PUSH-PUSH BIAS
XRbias vdd bias vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm, 0.2 V under vdd at one unit
XMlt bias vdd leg_top vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeps the leg under 1.65 V in power-down
XMl leg_top ib nl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1x, one unit of leg
XMlf nl ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; footer of the leg
XCbias bias vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF, tau 0.5 ns with XRbias

* FOLLOWERS
* The follower sees the inductive centre-tapped secondary at its base and a capacitive load at its
* emitter, which gives it a negative input resistance. Without XRs1 and XRs2 the pair oscillated in
* common mode near 57 GHz.
XRs1 in_p fb_p vss rppd w=2u l=0.9u b=0 m=1 ; 150 ohm, input resistance positive above 35 GHz
XRs2 in_n fb_n vss rppd w=2u l=0.9u b=0 m=1 ; matches XRs1
XQ1 vdd fb_p ef_p vss npn13G2 Nx=3 ; 1.2 mA a unit for fT at 125 C, light load on xfmr40
XQ2 vdd fb_n ef_n vss npn13G2 Nx=3 ; matches XQ1
XM1 ef_p ib g1 vss sg13_lv_nmos w=35u l=0.13u ng=14 as=6.65p ad=6.65p ps=42u pd=42u ; 35x, 3.9 mA, slews the emitter node at 39 GHz and 0.2 V
XM1f g1 ib vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=13.3p ad=13.3p ps=84u pd=84u ; footer, twice XM1
XM2 ef_n ib g2 vss sg13_lv_nmos w=35u l=0.13u ng=14 as=6.65p ad=6.65p ps=42u pd=42u ; matches XM1
XM2f g2 ib vss vss sg13_lv_nmos w=70u l=0.13u ng=28 as=13.3p ad=13.3p ps=84u pd=84u ; matches XM1f

* COUPLING
XC1 ef_p pb_p vss cap_rfcmim w=16u l=16u wfeed=2u ; 380 fF, ten times the base, bottom plate on the base side
XC2 ef_n pb_n vss cap_rfcmim w=16u l=16u wfeed=2u ; matches XC1
XR1 bias pb_p vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm base feed
XR2 bias pb_n vss rppd w=1u l=7.45u b=0 m=1 ; matches XR1

* PUSH-PUSH PAIR
XQ3 out pb_p tail vss npn13G2 Nx=4 ; smallest base load, 26 ohm collector at a 5 mA pulse
XQ4 out pb_n tail vss npn13G2 Nx=4 ; matches XQ3

* TAIL
XM3 tail ib g3 vss sg13_lv_nmos w=21u l=0.13u ng=10 as=3.99p ad=3.99p ps=27u pd=27u ; 21x, 2.4 mA, 25x took the pair to 1.57 V at fast and cold with the bank's ratio at its high end
XM3f g3 ib vss vss sg13_lv_nmos w=42u l=0.13u ng=20 as=7.98p ad=7.98p ps=54u pd=54u ; footer, twice XM3

* TAIL BYPASS
* One large MIM is inductive at 2f, so the bypass is small cells that each resonate near 82 GHz.
* Two cells, not eight: with 2 pF the tail node lagged the drive as the tone came on, and the
* push-push pair overshot to 1.66 V of VCE at fast and cold.
XCt1 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 250 fF cell
XCt2 tail vss vss cap_rfcmim w=13u l=13u wfeed=2u ; matches XCt1
.ends dbl80
