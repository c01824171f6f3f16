.subckt bias iref en_bias en_dbl en_pa vdd vdd12 vss ib_buf ib_d40 ib_d80 ib_pa

* ENABLE INVERTERS
XMPI1 en_bias_n en_bias vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI1 en_bias_n en_bias vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage
XMPI2 en_dbl_n en_dbl vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI2 en_dbl_n en_dbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage
XMPI3 en_pa_n en_pa vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI3 en_pa_n en_pa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage

* LEVEL SHIFTERS
* Cross-coupled PMOS loads, so no current flows once an output has settled. An output that
* sits at vss floats while its input NMOS turns off, and the falling gate and the other output
* then kick it 0.15 V under vss, so each output carries a MIM to hold it.
XMNL1 bias_hi_n en_bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL2 bias_hi en_bias_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL1 bias_hi_n bias_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL2 bias_hi bias_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XCL1 bias_hi_n vss cap_cmim w=4u l=4u ; 24 fF keeps the kick under 0.05 V
XCL2 bias_hi vss cap_cmim w=4u l=4u ; as XCL1
XMNL3 dbl_hi_n en_dbl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL4 dbl_hi en_dbl_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL3 dbl_hi_n dbl_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL4 dbl_hi dbl_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XCL3 dbl_hi_n vss cap_cmim w=4u l=4u ; 24 fF keeps the kick under 0.05 V
XCL4 dbl_hi vss cap_cmim w=4u l=4u ; as XCL3
XMNL5 pa_hi_n en_pa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL6 pa_hi en_pa_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL5 pa_hi_n pa_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL6 pa_hi pa_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XCL5 pa_hi_n vss cap_cmim w=4u l=4u ; 24 fF keeps the kick under 0.05 V
XCL6 pa_hi vss cap_cmim w=4u l=4u ; as XCL5

* REFERENCE AND TEMPERATURE PROFILE
* Two degenerated HBT quads copy the reference at the ratio of their emitter resistors. rsil rises
* by 3100 ppm/K against 170 ppm/K for rppd, so the copy, and every stage current with it, rises
* with temperature where the chain has the least gain, at a gain near one on the reference.
* Eight thermal voltages across each emitter resistor and four instances a side hold the quads'
* ratio to under 1% of the HBTs' Is spread.
* In power-down XMNR opens the resistors and XMPR lifts them to the rail, so the quads are off
* and the outside source runs into its rail. XMNR's drop is common to both sides and cancels.
* Each instance has its own resistor. Instances joined at all three terminals stopped the operating
* point on XQr1 in some mismatch samples and corners.
XQr1 iref iref ref_e1 vss npn13G2 Nx=1 ; four instances a side average the Is draw
XRr1 ref_e1 ref_e vss rsil w=2u l=2320u b=0 m=1 ; 8 kOhm, 0.2 V at 25 uA
XQr2 iref iref ref_e2 vss npn13G2 Nx=1 ; as XQr1
XRr2 ref_e2 ref_e vss rsil w=2u l=2320u b=0 m=1 ; as XRr1
XQr3 iref iref ref_e3 vss npn13G2 Nx=1 ; as XQr1
XRr3 ref_e3 ref_e vss rsil w=2u l=2320u b=0 m=1 ; as XRr1
XQr4 iref iref ref_e4 vss npn13G2 Nx=1 ; as XQr1
XRr4 ref_e4 ref_e vss rsil w=2u l=2320u b=0 m=1 ; as XRr1
XQo1 pcas iref out_e1 vss npn13G2 Nx=4 ; output quad, four times the reference quad at its density
XRo1 out_e1 ref_e vss rppd w=2.15u l=15u b=0 m=1 ; 1.86 kOhm, 108 uA each into the diode leg
XQo2 pcas iref out_e2 vss npn13G2 Nx=4 ; as XQo1
XRo2 out_e2 ref_e vss rppd w=2.15u l=15u b=0 m=1 ; as XRo1
XQo3 pcas iref out_e3 vss npn13G2 Nx=4 ; as XQo1
XRo3 out_e3 ref_e vss rppd w=2.15u l=15u b=0 m=1 ; as XRo1
XQo4 pcas iref out_e4 vss npn13G2 Nx=4 ; as XQo1
XRo4 out_e4 ref_e vss rppd w=2.15u l=15u b=0 m=1 ; as XRo1
XMNR ref_e bias_hi vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.92p ad=5.92p ps=40.96u pd=40.96u ; 0.5 mA at under 30 mV
XMPR ref_e bias_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the resistors at the rail in power-down, carries no current

* PMOS MIRROR
* pgate is the drain of the diode leg's cascode and pcas sits one resistor drop below it, where
* the output quad pulls, so every header works near 0.2 V of source-drain voltage.
XMPF0 p_x0 pgate vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=23.68p ad=23.68p ps=163.84u pd=163.84u ; 430 uA, long for a flat output
XMPC0 pgate pcas p_x0 vdd sg13_lv_pmos w=256u l=0.26u ng=32 as=46.24p ad=46.24p ps=311.68u pd=311.68u ; wide, so the branches reach 0.97 V at the slow corner
XRp pgate pcas vss rppd w=4u l=3.846u b=0 m=1 ; 250 ohm level shift, leaves the output quad out of saturation
XCp pcas vdd cap_cmim w=14u l=14u ; 300 fF to the rail, holds pcas as the reference turns on
XMPU1 pgate bias_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at the rail, carries no current
XMPU2 pcas bias_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at the rail, carries no current
XMPU3 p_x0 bias_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current

* GATE SWITCHES
* The doubler and PA branches are switched in their gate lines rather than in series
* with the current, so the switches cost the branches no headroom.
XMNW1 pgate dbl_hi pgate_dbl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPW1 pgate dbl_hi_n pgate_dbl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPU4 pgate_dbl dbl_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at the rail, carries no current
XMNW2 pcas dbl_hi pcas_dbl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPW2 pcas dbl_hi_n pcas_dbl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPU5 pcas_dbl dbl_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at the rail, carries no current
XMNW3 pgate pa_hi pgate_pa vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPW3 pgate pa_hi_n pgate_pa vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPU6 pgate_pa pa_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at the rail, carries no current
XMNW4 pcas pa_hi pcas_pa vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPW4 pcas pa_hi_n pcas_pa vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMPU7 pcas_pa pa_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at the rail, carries no current

* BRANCHES
* The middle of a disabled branch is held at the rail. Left floating, or held by a small device,
* it is pushed 0.1 to 0.2 V over the rail as the gate lines rise.
XMPF1 buf_x pgate vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=23.68p ad=23.68p ps=163.84u pd=163.84u ; matched to XMPF0
XMPC1 ib_buf pcas buf_x vdd sg13_lv_pmos w=256u l=0.26u ng=32 as=46.24p ad=46.24p ps=311.68u pd=311.68u ; matched to XMPC0
XMPU8 buf_x bias_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current
XMNP3 ib_buf en_bias_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
XCB1 ib_buf vss cap_cmim w=32u l=32u ; 1.5 pF, as XCB2

XMPF2 d40_x pgate_dbl vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 as=46.24p ad=46.24p ps=311.68u pd=311.68u ; twice XMPF0, the dbl40 diode needs the area
XMPC2 ib_d40 pcas_dbl d40_x vdd sg13_lv_pmos w=512u l=0.26u ng=64 as=91.36p ad=91.36p ps=607.36u pd=607.36u ; twice XMPC0
XMPU9 d40_x dbl_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current
XMNP4 ib_d40 en_dbl_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
XCB2 ib_d40 vss cap_cmim w=45u l=45u ; 3 pF, holds the line against the kick of XMPC2's gate as the branch turns on

XMPF3 d80_x pgate_dbl vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=23.68p ad=23.68p ps=163.84u pd=163.84u ; matched to XMPF0
XMPC3 ib_d80 pcas_dbl d80_x vdd sg13_lv_pmos w=256u l=0.26u ng=32 as=46.24p ad=46.24p ps=311.68u pd=311.68u ; matched to XMPC0
XMPU10 d80_x dbl_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current
XMNP5 ib_d80 en_dbl_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
XCB3 ib_d80 vss cap_cmim w=32u l=32u ; 1.5 pF, as XCB2

XMPF4 pa_x pgate_pa vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=23.68p ad=23.68p ps=163.84u pd=163.84u ; matched to XMPF0
XMPC4 ib_pa pcas_pa pa_x vdd sg13_lv_pmos w=256u l=0.26u ng=32 as=46.24p ad=46.24p ps=311.68u pd=311.68u ; matched to XMPC0
XMPU11 pa_x pa_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current
XMNP6 ib_pa en_pa_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
XCB4 ib_pa vss cap_cmim w=18u l=18u ; 0.5 pF, as XCB2

.ends bias
