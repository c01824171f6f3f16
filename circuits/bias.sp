.subckt bias iref en_bias en_dbl en_pa vdd vdd12 vss ib_buf ib_d40 ib_d80 ib_pa

* ENABLE INVERTERS
XMPI1 en_bias_n en_bias vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI1 en_bias_n en_bias vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage
XMPI2 en_dbl_n en_dbl vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI2 en_dbl_n en_dbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage
XMPI3 en_pa_n en_pa vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI3 en_pa_n en_pa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage

* LEVEL SHIFTERS
* Cross-coupled PMOS loads, so no current flows once an output has settled.
XMNL1 bias_hi_n en_bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL2 bias_hi en_bias_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL1 bias_hi_n bias_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL2 bias_hi bias_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMNL3 dbl_hi_n en_dbl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL4 dbl_hi en_dbl_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL3 dbl_hi_n dbl_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL4 dbl_hi dbl_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMNL5 pa_hi_n en_pa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL6 pa_hi en_pa_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL5 pa_hi_n pa_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL6 pa_hi pa_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS

* REFERENCE LEG
* The diode is closed through a pass gate that carries no current, so it costs the pin no
* headroom. In power-down the gate is pulled to vss, both devices of the leg are off and
* the outside source runs into its own rail.
XMND1 iref ref_gate ref_mid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; keeps the pin near 0.7 V
XMNF1 ref_mid ref_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; footer, same size as the diode
XMNS1 iref bias_hi ref_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPS1 iref bias_hi_n ref_gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeps the pass gate on at the slow corner
XMNP1 ref_gate en_bias_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gates at vss, carries no current

* TURNAROUND
XMNT1 mirror_gate ref_gate turn_mid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ratio 1 to the reference diode
XMNT2 turn_mid ref_gate vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ratio 1 to the reference footer
XMNP6 turn_mid en_bias_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stops the falling gate from pulling the node below vss

* PMOS MIRROR
* Each leg is a header and a mirror device on one gate, as in the blocks' own stacks.
XMPU1 mirror_gate bias_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gates at the rail, carries no current
XMPH0 diode_mid mirror_gate vdd vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; VSG near 0.7 V at 100 uA, double length to hold the ratio as ib moves
XMPD0 mirror_gate mirror_gate diode_mid vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; VSG near 0.7 V at 100 uA, double length to hold the ratio as ib moves

* GATE SWITCHES
* The doubler and PA branches are switched in their gate lines rather than in series
* with the current, so the switches cost the branches no headroom.
XMNW1 mirror_gate dbl_hi dbl_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPW1 mirror_gate dbl_hi_n dbl_gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPU2 dbl_gate dbl_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gates at the rail, carries no current
XMNW2 mirror_gate pa_hi pa_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPW2 mirror_gate pa_hi_n pa_gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPU3 pa_gate pa_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the gates at the rail, carries no current

* BRANCHES
* The middle of a disabled stack is held at the rail. Left floating, it is pushed about
* 0.2 V over the rail as the gate line rises, and the lower device then sees over 1.5 V.
XMPH1 buf_mid mirror_gate vdd vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ratio 1 to the diode leg
XMPG1 ib_buf mirror_gate buf_mid vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ratio 1 to the diode leg
XMPU4 buf_mid bias_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the stack at the rail, carries no current
XMNP2 ib_buf en_bias_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current

XMPH2 d40_mid dbl_gate vdd vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ratio 1 to the diode leg
XMPG2 ib_d40 dbl_gate d40_mid vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ratio 1 to the diode leg
XMPU5 d40_mid dbl_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the stack at the rail, carries no current
XMNP3 ib_d40 en_dbl_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current

XMPH3 d80_mid dbl_gate vdd vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ratio 1 to the diode leg
XMPG3 ib_d80 dbl_gate d80_mid vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ratio 1 to the diode leg
XMPU6 d80_mid dbl_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the stack at the rail, carries no current
XMNP4 ib_d80 en_dbl_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current

XMPH4 pa_mid pa_gate vdd vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ratio 1 to the diode leg
XMPG4 ib_pa pa_gate pa_mid vdd sg13_lv_pmos w=16u l=0.26u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; ratio 1 to the diode leg
XMPU7 pa_mid pa_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the stack at the rail, carries no current
XMNP5 ib_pa en_pa_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
.ends bias
