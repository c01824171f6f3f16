Design review
=============

The plan was reviewed twice by reading, before any circuit existed, and again after the first
whole chain had been simulated at every corner (R10 onwards). Each row below is a fault that
held for the plan, with the case that showed it, its severity, the fix now in the design, and the
run that covers it. A run named as not built yet is on the list of open items in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bases and collector taps on one rail: at 125 C the push-push pair, the PA cascode and inbuf
       reach 0.37 to 0.64 V of forward base-collector voltage at a signal peak, and the push-push
       pair saturates inside the device.
     - serious
     - Push-push and inbuf bases 0.2 V under their rails through resistors that carry a gated
       mirror leg. Push-push drive and swing at most 0.2 V, follower drive at most 0.25 V, PA load
       65 ohm a side, cascode base fed through 5 kOhm.
     - ``chain`` prints ``vbc_fwd_v`` at every corner, counted inside the device. It reads 0.45 to
       0.74 V, so the run that shows under 0.5 dB lost is still owed. Crossings runs not done yet.
   * - R2
     - A fully switched 8 mA PA into 125 ohm a side swings 0.64 V, so the cascode reaches 1.59 V
       VCE at -40 C.
     - serious
     - 65 ohm a side, 0.33 V swing, 1.41 V peak.
     - Row ``vce`` at the slow corner, all three frequencies.
   * - R3
     - A 1.5 mA dbl80 follower can't slew 40 fF at 40 GHz by 0.3 V, so the push-push bases see
       half the drive and the doubler loses about 3 dB.
     - serious
     - Each follower carries at least 1.3 (C 2 pi f A + tf dIc/dt), with the emitter node held to
       20 to 25 fF: 2 x 2.0 mA in dbl80 and 2 x 1.25 mA in dbl40.
     - ``doubler`` bench prints the push-push base amplitude beside the follower base amplitude:
       0.218 V against 0.243 V at typical, with the followers at 2.4 mA because their emitter node
       measures 51 fF.
   * - R4
     - 240 um of generator NMOS leak 10 to 19 uA at 125 C in the fast corner, against 14 uA.
     - serious
     - Generators near minimum length, each over a footer in a stacked mirror whose stack is off
       in power-down.
     - Row ``idd_pd`` at 125 C at every corner, ``pdown`` bench.
   * - R5
     - With the ``iref`` leg cut, a bench reference of 100 uA into 1 MOhm charges the pin to 26 V
       in 300 ns, and with the leg kept 100 uA flow unseen.
     - serious
     - The bench reference is a PMOS source from its own rail, counted in ``idd_ua``, and the bank
       opens the ``iref`` leg so that the source runs out of headroom.
     - ``pdown`` prints ``viref_v`` and counts the reference source's output device on the bias
       rail.
   * - R6
     - With an 8 pF branch a stage takes 75 to 83 ns to settle, and ``en_pa`` comes 50 ns after
       ``en``, so the output misses 1 dB at 100 ns.
     - serious
     - Under 1.5 pF of gate a branch, latency stated as 50 ns, a dead time in each model stage.
     - Row ``settle`` (``wake`` bench) and row ``model_wake`` (``model`` bench), whose dead times
       come from the stage currents after the enables at each corner.
   * - R7
     - k = 0.27 and Q = 15 lose at least 2.1 dB a transformer, not 1.5 dB, so the output margin
       was overstated.
     - serious
     - 2.3 dB budgeted a transformer, PA tail may rise to 11 mA.
     - Rows ``pout`` at 76 and 81 GHz at the slow and fast corners.
   * - R8
     - Without ``at`` the ``pdc`` row makes 28 chain runs, and the CPU table left out the faults
       and the drawn block.
     - minor
     - ``pdc`` reads the 78.5 GHz run, the chain transient is 3 ns with 0.2 ps steps. The RF decks
       use KLU, the model bench runs its four decks side by side, and the model fault runs one
       corner.
     - The timed ``.ci/run`` in the README (25.5 to 28.6 min with the model, sequencer and flow).
   * - R9
     - A single 2 to 4 pF bypass MIM resonates at 13 to 21 GHz in ``cap_rfcmim`` and is 12 to
       16 ohm at 80 GHz, costing 1.6 dB, and ``cap_cmim`` would not show it.
     - serious
     - Parallel small cells near 2f resonance, every RF MIM simulated as ``cap_rfcmim``.
     - ``doubler`` bench prints the 2f current over the tail current: 0.76 to 1.17 over the three
       corners.
   * - S1
     - The ``pout`` row can pass on the schematic dbl80 while layout parasitics at 80 GHz take the
       real figure under -3 dBm.
     - serious
     - Once drawn, dbl80 gets its ``layout`` key, so every ``chain`` run simulates the extracted
       core and fails if the netlist is missing. Nine extra chain runs are in the CPU budget.
     - ``signoff/pamquad.toml`` gives dbl80 its ``layout`` key, so every chain run simulates
       the extracted core.
   * - S2
     - The 100 MHz clock keeps running in power-down: about 100 fF of switched capacitance at
       1.32 V draws 13 uA, which the d_cosim model never shows.
     - serious
     - The sequencer must gate its clock while ``en`` and every enable are low, and ``pdown``
       must run its transistor netlist with the clock running at the pin.
     - ``pdown`` runs the routed sequencer's gate netlist on the kit's standard-cell SPICE with
       ``clk`` running at its pin, and the seq bench checks that the gated clock stops and restarts
       without a runt pulse.
   * - S3
     - A reference source on the 2.5 V rail stops at up to 2.6 V, which then stands across the
       open sg13_lv switch in every gap between frames.
     - serious
     - The ``iref`` source must run from ``vdd_bias``, so the pin stays at or under that rail.
     - ``pdown`` prints ``viref_v``, which stays at the bias rail.
   * - S4
     - ``ready`` could rise with ``en_pa``, 30 ns before the PA current has settled.
     - serious
     - ``ready`` rises three clocks after ``en_pa`` and falls no later than ``en_pa``.
     - The seq bench (row ``seq_bench``) fails on any ``ready`` high while the model's output is
       more than 1 dB from its settled power.
   * - R10
     - The locked corners missed slow and hot: at ss with wcs passives and HBTs, 125 C and
       1.425 V the first chain gave -10.6 to -13.3 dBm while every locked row passed.
     - serious
     - Five locked corners. Doublers with stronger followers and cores, a 14 mA PA, and a bank
       whose reference takes VBE/R off the 100 uA, so the stage currents rise at slow and hot.
     - Rows ``pout`` and ``pout_typ`` at five corners (``chain``). Attempts and figures in
       ``doc/failures.md``.
   * - R11
     - dbl80 converted 0.55 of its core current at slow and hot against 1.0 at typical.
     - serious
     - More drive from dbl40 and xfmr40, the current profile, and two tail bypass cells. The
       pair stays at Nx = 4, because smaller, denser pairs converted less.
     - Row ``dbl80_conversion`` of ``signoff/dbl80.toml`` on the drawn core.
   * - R12
     - -2.95 dBm at slow and cold on the schematic left no room for the drawn core.
     - serious
     - The target was -2 dBm on the schematic. Slow and hot at 81 GHz gives -1.1 dBm on the
       schematic without wire loads and -1.45 dBm on the extracted core, 1.55 dB inside the row.
     - Row ``pout`` on the extracted core in ``signoff/pamquad.toml``.
   * - R13
     - Stage currents moved by -11 to +15% over the corners.
     - serious
     - Cascoded copies in the bank, inbuf and the PA. The doublers keep two-device generators
       on a narrow diode line, because a cascode cut the followers' drive, so they still move
       by 7 to 9% at the fast corners.
     - Row ``stage_current`` (``wake``), with design values that follow the reference profile.
   * - R14
     - MOS terminals reached 1.7 to 1.8 V on enable edges.
     - serious
     - Small MIMs on the floating level-shifter and leg nodes, pull-ups sized to hold their nodes.
     - Rows ``mos_stress_wake`` and ``mos_stress_pdown``.
   * - R15
     - Forward base-collector voltage reached 0.90 V at fast and cold against the 0.3 V target,
       and the run that shows its cost was owed.
     - minor
     - The run was made on the first chain and again on the redesigned one: with the push-push
       and PA collector taps 0.3 V higher the output moved by under 0.05 dB at typical and at
       fast and cold both times.
     - The trial runs in ``doc/failures.md`` and the README.
   * - R16
     - The conversion figure counted the reactive collector current and had an ideal drive.
     - serious
     - ``doubler.conversion`` is the in-phase 80 GHz current over the mean, in the chain.
     - Row ``dbl80_conversion``.
   * - R17
     - The dbl80 followers were sized at the input frequency.
     - serious
     - The dbl80 followers carry 3.6 mA each at typical, 4.8 mA at slow and hot, on
       two-device generators that keep their current at the trough of the swing. On the drawn
       core the ratio is still 0.55 to 0.69, so the row is open.
     - Row ``dbl80_drive`` (``doubler.drive_ratio``, at least 0.9) in ``signoff/dbl80.toml``.
   * - R18
     - Meeting slow and hot by drive would raise the drive at fast and cold.
     - serious
     - The reference profile cuts every stage current to 0.68 at fast and cold and raises it to
       1.32 at slow and hot, so gain moves where drive alone would not.
     - Rows ``pout``, ``vce`` and ``dbl80_drive`` at ``fast_cold``.
   * - R19
     - PA headroom at 11 mA was not updated.
     - minor
     - The load stays at 36 to 49 ohm a side at both band edges and cap corners with a 14 mA
       tail.
     - Row ``vce`` at ``fast_cold``.
   * - R20
     - The CPU table left out the model fault at five corners.
     - minor
     - The README records the time of one whole CI run.
     - The README.
   * - R21
     - A layout fault could void the doubler bench instead of moving a figure.
     - minor
     - ``ef_p``, ``ef_n``, ``pb_p``, ``pb_n`` and ``tail`` are labelled in the drawn top cell.
     - The layout fault of ``signoff/dbl80.toml``.
   * - R22
     - The bank took VBE/R off the reference and copied the rest, so a reference error reached
       every stage multiplied by 2.3 to 3.3. At 90 uA the chain gave -3.92 dBm at slow_hot and
       81 GHz and -5.10 dBm at fast_cold and 76 GHz; at 110 uA 1.627 V of VCE at slow_hot.
     - serious
     - Two degenerated HBT quads copy the reference at the ratio of an rsil to an rppd resistor,
       so every stage follows the reference at a gain of 0.64 to 0.99 and the temperature
       profile comes from the resistors' temperature coefficients.
     - Rows ``pout_iref_slow``, ``vce_iref`` and ``pout_iref_fast``.
   * - R23
     - The ratio of the two undegenerated reference HBTs and the minimum-size block diodes moved
       every stage current together by 10 to 24% over the 16 fixed seeds.
     - serious
     - Quads of four instances a side with 0.2 V of degeneration, 430 uA branches (860 uA for
       dbl40) into diodes of four to eight units, and the inbuf and PA footers at four times
       their area.
     - Row ``stage_current_mismatch``, and ``make yield`` at slow_hot and 81 GHz, recorded in
       the README.
   * - R24
     - With ``vdd12`` at 0 V and the other rails ramped, the level shifters settled enabled and
       the IP drew its whole active current, 37.3 mA at tt, with no sequencing.
     - serious
     - A detector on the bias rail, a weak PMOS and an NMOS whose gates are ``vdd12``, pulls the
       enabled output of every shifter to vss while ``vdd12`` is absent.
     - Rows ``idd_no12`` and ``mos_stress_powerup`` on the ``powerup`` bench at every corner:
       at most 14.6 uA and 1.587 V in the clean-clone run at 500e8bd. ``make crossings``.
   * - R25
     - The model's drive curves, a square law up to a limit fitted from 0.6 to 1.5 times the
       drive, read 1.0 dB under the chain at -6 dBm at tt and 3.5 dB under it at slow_hot.
     - serious
     - Each curve is a table of five block-run points from 0.3 to 1.5 times the drive, straight
       in dB between them. The model bench also runs the chain at -6 dBm at tt and slow_hot.
     - Row ``model_drive`` at tt and slow_hot: 0.06 and 0.21 dB in the clean-clone run at
       500e8bd.
   * - R26
     - The wake-up stressed an lv MOS to within 0.6 mV of 1.65 V, and the crossings reached
       1.648 V.
     - minor
     - 96 fF on every shifter output, 1 pF on the PA branch line and 4 um pull-ups on the bank's
       leg lines, so every lv MOS keeps 50 mV under 1.65 V at every corner and crossing.
     - Rows ``mos_stress_wake``, ``mos_stress_pdown`` and ``mos_stress_powerup``: 1.593, 1.582
       and 1.587 V at worst in the clean-clone run at 500e8bd, so 57 mV or more under 1.65 V.
       ``make crossings``.
   * - R27
     - A failed flow step left the core's sign-off running in the background, which spoiled a
       later run in the same build folder.
     - minor
     - The recipe freezes the core's run and kills its process tree when the flow fails or make
       is interrupted.
     - A run with the flow made to fail in a scratch clone, recorded in ``doc/failures.md``.
   * - R28
     - Long footers of 8 um2 units would put about 14 pF on the PA line and break the wake-up,
       and cannot give the followers 2%.
     - serious
     - The area comes from the branch current, not from long units. Each diode has four to
       eight units, only the inbuf and PA footers double their length, and the follower
       generators keep their two-device stacks. Each branch line carries 0.5 to 3 pF of MIM
       against enable kicks. ``idd_pd`` at fast_hot is rerun.
     - Rows ``settle``, ``model_wake``, ``stage_current_mismatch`` and ``idd_pd``.
   * - R29
     - A 10% high reference takes the PA cascode over 1.55 V at slow_hot.
     - serious
     - The cascode bases take their DC through 2 kOhm, as the common-emitter bases do, so the
       base current drops 0.14 V instead of 0.34 V at slow_hot.
     - Row ``vce_iref`` at 110 uA, slow_hot and 81 GHz.
   * - R30
     - A profile as wide as the old one cannot come from an added term at a gain near one.
     - serious
     - The profile is a ratio at a gain near one, 0.795 at fast_cold to 1.266 at slow_hot.
       fast_cold runs at a higher current than before, so the dbl80 tail was cut to 25 units
       to hold its VCE, and ``vbc_fwd_v`` and the spurs at fast_cold were rerun.
     - Rows ``vce``, ``spur`` and ``pout_iref_fast`` at fast_cold.
   * - R33
     - Four thermal voltages of degeneration leave the reference pair at 2.8%.
     - minor
     - Eight thermal voltages with four instances a side, under 1% from the quads.
     - Row ``stage_current_mismatch``.
   * - R36
     - With KLU the chain's operating point failed at the crossing ``split_low_high_hot``, and
       the crossings were not rerun on the design that CI judged.
     - serious
     - The KLU decks shunt every node by 1 POhm, and the wake deck starts from zero rails without
       an operating point. ``make crossings`` reruns every block's shortest bench at every case.
     - ``make crossings``, recorded in ``doc/crossings.md`` with its commit.
   * - R37
     - Every stage current followed the ratio of an rsil to an rppd resistor, whose sheets the
       kit's statistical library draws apart, so the ratio spreads 17% at three sigma while the
       corners move both sheets together. With the ratio three sigma low the chain gave
       -3.38 dBm at slow_hot and 81 GHz, and three sigma high 1.574 V of VCE at fast_cold and
       76 GHz.
     - serious
     - The bank's leg drop is half rsil and half a difference of VBE across rppd, so a stage
       moves by about 0.4 of the ratio's spread. The dbl80 tail is cut from 25 to 21 units,
       which holds the pair's VCE at fast_cold for little output at slow_hot, and every stage
       runs 3% higher.
     - Rows ``pout_ratio`` and ``vce_ratio`` on the ``chain_ratio`` bench, which sets the rsil
       sheet at the ratio's three-sigma points, and ``vce_iref_fast``: -2.59 dBm, 1.503 V and
       1.489 V in the clean-clone run at ed9c311.
   * - R38
     - Without ``vdd12`` the branch-line clamps, driven from inverters on that rail, were off
       too, and the bank's switch line floated half on.
     - serious
     - The clamps take their gates from the shifters' disabled outputs, which the detector of
       R24 holds at the bias rail.
     - Rows ``idd_no12`` and ``mos_stress_powerup``, whose ``powerup`` runs also read every
       rail before ``vdd12`` rises: at most 12.4 uA, at fast_hot.
   * - R39
     - The dbl80 line sat at 1.121 V at slow_hot, which left the bank cascode XMPC3 83 mV, so
       that branch gave 3.1% less than the reference leg at 100 uA and 5.4% less at 110 uA.
     - moderate
     - Every dbl80 footer is twice its top device, which lowers the line by 0.1 V, the bank's
       headers are twice as wide, and its level shift is 400 ohm. XMPC3 keeps 0.219 V against
       its 0.197 V saturation voltage at slow_hot and 110 uA, and the branch lies within 0.9%
       of the leg there.
     - Rows ``stage_current`` (open for the blocks' own copies) and ``vce_iref``, and the
       operating point of a DC deck of the chain at ed9c311, outside CI, recorded in
       ``doc/failures.md``.
   * - R40
     - The dbl40 diode was one instance of eight fingers, which share one draw of their length,
       and its tail spread 2.16% one sigma over 120 DC samples at tt.
     - minor
     - The dbl40 diode is eight separate unit stacks, and the inbuf and PA diodes four each, as
       dbl80's already were.
     - Row ``stage_current_mismatch``, and the spread of every tail over 120 DC samples at tt,
       recorded in the README. dbl40's tail now spreads 1.84%, but dbl80's 2.21%, since its
       doubled footers (R39) leave more of the copy to its small top devices.
   * - R41
     - ``stab`` and ``pa_cm`` fed the PA 100 uA, a quarter of its branch current.
     - moderate
     - Both benches bias the PA from the bank's PA branch.
     - ``pa_k``, ``pa_b1``, ``pa_cm_ring`` in the clean-clone run at 70d3552;
       ``pa_tail_one_mim`` is caught.
