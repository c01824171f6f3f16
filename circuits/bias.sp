.subckt bias iref en_bias en_dbl en_pa vdd vdd12 vss ib_buf ib_d40 ib_d80 ib_pa

* ENABLE INVERTERS
XMPI1 en_bias_n en_bias vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI1 en_bias_n en_bias vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage
XMPI2 en_dbl_n en_dbl vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI2 en_dbl_n en_dbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage
XMPI3 en_pa_n en_pa vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for even edges
XMNI3 en_pa_n en_pa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load, low leakage

* LOGIC RAIL DETECTOR
* no12 is high while vdd12 is absent and holds every shifter off, since the cross-coupled loads
* otherwise come up enabled with the rail. With vdd12 present the weak PMOS still conducts a little
* at up to 0.5 V of gate drive, against an NMOS that it can't lift.
XMPD no12 vdd12 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak against XMND, small gate so vdd12 kicks no12 little
XMND no12 vdd12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls no12 low once vdd12 is up
XCD no12 vdd cap_cmim w=4u l=4u ; lifts no12 with a fast rail, before XMPD conducts

* LEVEL SHIFTERS
* Cross-coupled PMOS loads, so no current flows once an output has settled. An output that
* sits at vss floats while its input NMOS turns off, and the falling gate and the other output
* then kick it 0.15 V under vss, so each output carries a MIM to hold it.
XMNL1 bias_hi_n en_bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL2 bias_hi en_bias_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL1 bias_hi_n bias_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL2 bias_hi bias_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XCL1 bias_hi_n vss cap_cmim w=8u l=8u ; 96 fF keeps the kick near 12 mV
XCL2 bias_hi vss cap_cmim w=8u l=8u ; as XCL1
XMNL7 bias_hi no12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off without vdd12
XMNL3 dbl_hi_n en_dbl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL4 dbl_hi en_dbl_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL3 dbl_hi_n dbl_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL4 dbl_hi dbl_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XCL3 dbl_hi_n vss cap_cmim w=8u l=8u ; 96 fF keeps the kick near 12 mV
XCL4 dbl_hi vss cap_cmim w=8u l=8u ; as XCL3
XMNL8 dbl_hi no12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off without vdd12
XMNL5 pa_hi_n en_pa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMNL6 pa_hi en_pa_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides the PMOS with a 1.08 V gate
XMPL5 pa_hi_n pa_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XMPL6 pa_hi pa_hi_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the NMOS
XCL5 pa_hi_n vss cap_cmim w=8u l=8u ; 96 fF keeps the kick near 12 mV
XCL6 pa_hi vss cap_cmim w=8u l=8u ; as XCL5
XMNL9 pa_hi no12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off without vdd12

* REFERENCE AND TEMPERATURE PROFILE
* The reference quad runs at 18 times the density of the sixteen output devices, so each output
* resistor carries the reference's rsil drop and a difference of VBE, Vt ln 18. The rsil drop rises
* by 3100 ppm/K and the VBE difference with absolute temperature, so every stage current rises with
* temperature where the chain has the least gain. Only the rsil half of the profile rests on two
* materials, so a stage moves by about 0.4 of the rsil sheet's spread against rppd, and by about
* 0.5 of an error in the reference.
* In power-down XMNR opens the resistors and XMPR lifts them to the rail, so the quads are off
* and the outside source runs into its rail. XMNR's drop is common to both sides and cancels.
* Each instance has its own resistor. Instances joined at all three terminals stopped the operating
* point on XQr1 in some mismatch samples and corners. Self-heating is off in the quads, which
* dissipate 21 uW an instance at most, under 0.3 K. With it on, the operating point of two of the
* 16 mismatch samples at slow and hot stopped on a NaN in the temperature limiter.
XQr1 iref iref ref_e1 vss npn13G2 Nx=1 selft=0 ; four instances average the Is draw
XRr1 ref_e1 ref_e vss rsil w=2u l=971u b=0 m=1 ; 3.4 kOhm, 84 mV at 25 uA
XQr2 iref iref ref_e2 vss npn13G2 Nx=1 selft=0 ; as XQr1
XRr2 ref_e2 ref_e vss rsil w=2u l=971u b=0 m=1 ; as XRr1
XQr3 iref iref ref_e3 vss npn13G2 Nx=1 selft=0 ; as XQr1
XRr3 ref_e3 ref_e vss rsil w=2u l=971u b=0 m=1 ; as XRr1
XQr4 iref iref ref_e4 vss npn13G2 Nx=1 selft=0 ; as XQr1
XRr4 ref_e4 ref_e vss rsil w=2u l=971u b=0 m=1 ; as XRr1
XQo1 pcas iref out_e1 vss npn13G2 Nx=10 selft=0 ; 14 uA, at 1/18 of the reference's density
XRo1 out_e1 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; 11.9 kOhm, 0.16 V at typical
XQo2 pcas iref out_e2 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo2 out_e2 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo3 pcas iref out_e3 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo3 out_e3 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo4 pcas iref out_e4 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo4 out_e4 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo5 pcas iref out_e5 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo5 out_e5 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo6 pcas iref out_e6 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo6 out_e6 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo7 pcas iref out_e7 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo7 out_e7 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo8 pcas iref out_e8 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo8 out_e8 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo9 pcas iref out_e9 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo9 out_e9 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo10 pcas iref out_e10 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo10 out_e10 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo11 pcas iref out_e11 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo11 out_e11 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo12 pcas iref out_e12 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo12 out_e12 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo13 pcas iref out_e13 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo13 out_e13 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo14 pcas iref out_e14 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo14 out_e14 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo15 pcas iref out_e15 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo15 out_e15 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XQo16 pcas iref out_e16 vss npn13G2 Nx=10 selft=0 ; as XQo1
XRo16 out_e16 ref_e vss rppd w=1u l=45.9u b=0 m=1 ; as XRo1
XMNR ref_e bias_hi vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.92p ad=5.92p ps=40.96u pd=40.96u ; 0.3 mA at under 8 mV
XMPR ref_e bias_hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the resistors at the rail in power-down, carries no current

* PMOS MIRROR
* pgate is the drain of the diode leg's cascode and pcas sits one resistor drop below it, where
* the output quad pulls. Every header works at the leg header's source-drain voltage, 0.09 to
* 0.17 V over the corners, and every cascode keeps 0.2 V or more with the dbl80 line at slow and
* hot and 110 uA of reference.
XMPF0 p_x0 pgate vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=23.68p ad=23.68p ps=163.84u pd=163.84u ; 215 uA, half a branch, long for a flat output
XMPC0 pgate pcas p_x0 vdd sg13_lv_pmos w=128u l=0.26u ng=16 as=23.12p ad=23.12p ps=155.84u pd=155.84u ; half a branch cascode
XRp pgate pcas vss rppd w=2u l=3.077u b=0 m=1 ; 400 ohm level shift, leaves the cascodes their room and the output quad's collector near its base
XCp pcas vdd cap_cmim w=14u l=14u ; 300 fF to the rail, holds pcas as the reference turns on
XMPU1 pgate bias_hi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds the line at the rail while iref rises, carries no current
XMPU2 pcas bias_hi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMPU1, against the output quad's base-collector charge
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
* The line clamps take their gates from the shifters, so they also hold without vdd12.
XMPF1 buf_x pgate vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 as=47.36p ad=47.36p ps=327.68u pd=327.68u ; twice XMPF0
XMPC1 ib_buf pcas buf_x vdd sg13_lv_pmos w=256u l=0.26u ng=32 as=46.24p ad=46.24p ps=311.68u pd=311.68u ; twice XMPC0
XMPU8 buf_x bias_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current
XMNP3 ib_buf bias_hi_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
XCB1 ib_buf vss cap_cmim w=32u l=32u ; 1.5 pF, as XCB2

XMPF2 d40_x pgate_dbl vdd vdd sg13_lv_pmos w=512u l=0.5u ng=64 as=94.72p ad=94.72p ps=655.36u pd=655.36u ; four times XMPF0, the dbl40 diode needs the area
XMPC2 ib_d40 pcas_dbl d40_x vdd sg13_lv_pmos w=512u l=0.26u ng=64 as=91.36p ad=91.36p ps=607.36u pd=607.36u ; four times XMPC0
XMPU9 d40_x dbl_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current
XMNP4 ib_d40 dbl_hi_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
XCB2 ib_d40 vss cap_cmim w=45u l=45u ; 3 pF, holds the line against the kick of XMPC2's gate as the branch turns on

XMPF3 d80_x pgate_dbl vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 as=47.36p ad=47.36p ps=327.68u pd=327.68u ; twice XMPF0
XMPC3 ib_d80 pcas_dbl d80_x vdd sg13_lv_pmos w=256u l=0.26u ng=32 as=46.24p ad=46.24p ps=311.68u pd=311.68u ; twice XMPC0
XMPU10 d80_x dbl_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current
XMNP5 ib_d80 dbl_hi_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
XCB3 ib_d80 vss cap_cmim w=32u l=32u ; 1.5 pF, as XCB2

XMPF4 pa_x pgate_pa vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 as=47.36p ad=47.36p ps=327.68u pd=327.68u ; twice XMPF0
XMPC4 ib_pa pcas_pa pa_x vdd sg13_lv_pmos w=256u l=0.26u ng=32 as=46.24p ad=46.24p ps=311.68u pd=311.68u ; twice XMPC0
XMPU11 pa_x pa_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the stack at the rail, carries no current
XMNP6 ib_pa pa_hi_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the line at vss, carries no current
XCB4 ib_pa vss cap_cmim w=26u l=26u ; 1 pF, as XCB2

.ends bias
