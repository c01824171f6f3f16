# Design failures

Each entry names the run that showed the failure, its cause and the fix.

## Common-mode resonance of the interstage transformers near 80 GHz
The first front-end run (inbuf, xfmr20, dbl40 and xfmr40 into a stand-in load, typical, 78.5 GHz) showed 0.17 V of 80 GHz signal on both dbl40 follower bases, as large as half the wanted 20 GHz drive. The push-push pair passes a common-mode input straight to its output, so it reached col40 as well.
Cause: the first transformer models had uncoupled winding halves, so each secondary half resonated with the follower base capacitance near 71 GHz in common mode, and the even-order collector current of inbuf excited it.
Fix: the halves of every centre-tapped winding now couple by 0.5, as in a real centre-tapped coil, with the differential inductance kept. The 80 GHz residue at the follower bases fell to 7 mV.

## dbl40 followers overdriven
The same run gave 0.31 V a side at the dbl40 follower bases against the 0.25 V limit that keeps their forward base-collector voltage inside the 0.3 V rule.
Cause: xfmr20 stepped up by too much with a 1 nH secondary.
Fix: a 600 pH secondary, which gives 0.26 V a side at 78.5 GHz out.

## dbl80 followers oscillated in common mode
A kicked dbl80 block run at typical rang up to a limit cycle near 57 GHz in common mode.
Cause: a follower with a capacitive emitter load shows a negative input resistance, and its base saw the inductive half windings of the xfmr40 secondary, on which the differential damping resistor does nothing.
Fix: 150 ohm rppd in series with each follower base, which keeps the input resistance positive above 35 GHz.

## dbl80 followers could not slew the push-push bases
At 2.0 mA a follower, the doubler bench at typical gave push-push bases at 0.87 of the follower drive, 1.3 dB short.
Cause: the follower emitter node carries 51 fF (12 fF of generator drain, 5 fF of wire and follower, 34 fF of push-push base through the coupling capacitor), not the 20 to 25 fF of the plan.
Fix: 2.4 mA a follower, so dbl80 draws 7.9 mA, inside the 8 mA that the follower rule allows.

## PA common-mode oscillation near 85 GHz
A common-mode kick into the PA bases grew to a limit cycle (ringing ratio 0.90) at typical. The differential stab bench can't see it.
Cause: the capacitive tail node, the generator's drain alone, against the inductive common-mode path through the half windings of the xfmr80 secondary.
Fix: fourteen 75 fF RF MIM cells on the tail, self-resonant above 2f, which leave the differential mode alone. A kick now dies within about 100 ps at every corner, and the `pa_cm` bench keeps it as a row of the project.

## PA common-mode ringing at 2f
The switched pair put 0.28 V of 2f ripple on the PA collectors, which took the cascode to 1.46 V VCE and 0.63 V of forward VBC at typical.
Cause: the common-mode 2f current of a switched pair rang on the half windings of the xfmr_out primary with the collector capacitance near 165 GHz.
Fix: a 75 fF RF MIM on each collector, series resonant at 168 GHz, which shorts that current. xfmr_out counts it in its primary tuning. It costs 0.8 to 1.1 dB of output.

## PA output short at 8 mA
With drive and load tuned, the PA drive bench gave -1.0 to -1.5 dBm at 78.5 GHz at 8 mA, against +0.5 dBm wanted for margin after the chain.
Cause: the 2f traps and the real drive of 0.13 to 0.16 V a side, under full switching.
Fix: an 11 mA tail, which the plan allows when the output misses, so the PA draws 27.5 mW from the 2.5 V rail.

## Reference leg starved the external source
In the first bank, a pass device in series with the `iref` diode dropped 0.53 V at the slow corner and left the external source with 59 uA.
Cause: the switch carried the reference current.
Fix: the diode's gate is closed onto its drain through a pass gate that carries only gate charge, and both devices of the leg turn off in power-down.

## Bank stack nodes over 1.5 V
With series PMOS switches in the branches, the middle nodes of disabled stacks floated to 1.65 to 1.7 V as the gate lines rose.
Cause: capacitive coupling onto a floating node.
Fix: the doubler and PA branches are switched in their gate lines by transmission gates, and the middle of every disabled stack is held at the rail. The worst transient left is 1.54 V.

## xfmr80 secondary tuned below the band
The first PA drive runs found the xfmr80 secondary resonant near 64 GHz.
Cause: its device capacitance, 15 fF, left out most of the input capacitance of the PA's Nx = 8 bases.
Fix: 26 fF counted.

## Output power at the slow corner, 81 GHz
The first whole run at every corner (`signoff run`) gave -4.58 dBm at the slow corner at 81 GHz, while the fast corner had +1.2 to +1.8 dBm.
Cause: at the slow corner the stage currents are about 11% low (the bank's turnaround and the generators' headroom at 0.25 V), the HBTs are slower and the MIMs 10% larger, so the interstage links tune low and the high end of the band falls. The PA bases saw 0.056 V against 0.085 V at typical.
Attempts, each at 76 and 81 GHz (`signoff sim signoff/pamquad.toml chain --corner slow,tt --samples 0 --at fin=19.0e9,20.25e9`):
- xfmr_out primary tuned up (device capacitance 64 to 74 fF): -3.11 dBm at slow 81 GHz, -0.96 dBm at typical 76 GHz.
- xfmr80 secondary from 150 to 120 pH alone: -4.50 dBm, no help.
- xfmr40 secondary tuned up with xfmr_out: -4.33 dBm, worse.
- xfmr80 at 120 pH with its primary tuned up (34 fF) and xfmr_out at 74 fF, at all three corners and frequencies: worst -2.95 dBm at slow 81 GHz.
Fix: the last one, so every corner is met on the schematic, with 0.05 dB of margin at slow 81 GHz. The bank's accuracy over corners is still open.

## Output power at slow and hot, five corners
With the five corners of the limits, the first chain gave -10.6 to -13.3 dBm at slow and hot (ss, wcs passives and HBTs, 1.425 V, 125 C) and met -3 dBm everywhere else. At 78.5 GHz its stage amplitudes at slow and hot against typical were: dbl40 collectors 0.133 V against 0.180 V, dbl80 follower bases 0.246 V against 0.451 V differential, dbl80 collectors 0.071 V against 0.154 V, PA bases 0.052 V against 0.191 V. The in-phase 80 GHz current of the dbl80 pair was 0.30 of its mean current.
Cause: at 125 C on the slow HBTs every HBT input loads its interstage harder (xfmr40 stepped up 1.9 times against 2.5, xfmr80 0.7 against 1.2), the doublers' followers run short of slew, and both doublers then run in their square-law region, so every dB lost ahead of a doubler costs two after it. The bank also left every stage current 5% low there.
Attempts at the output row, each with `signoff sim signoff/pamquad.toml chain --corner ... --samples 0 --at fin=...`:
- Doublers (commit 02c10a0): dbl40 followers at 2 mA with 300 fF coupling, dbl40 core at 3.5 mA, dbl80 followers Nx = 3 at 3.6 mA, xfmr40 band edges raised from 34 to 45 GHz to 36 to 48 GHz. Slow and hot gave -6.76, -6.8 and -7.17 dBm at 76, 78.5 and 81 GHz; typical +0.18 dBm, slow and cold -0.86 dBm, fast and hot +0.45 dBm at 78.5 GHz; fast and cold +0.35 and +1.79 dBm at 76 and 81 GHz with 1.539 V of VCE in the dbl40 pair.
- PA stage added (commit 3a91665): 14 mA PA tail, xfmr80 primary at 60 pH tuned on the mid PA base capacitance, 2 kOhm PA base feed. Slow and hot gave -5.26 dBm at 78.5 GHz, typical +2.22, slow and cold +0.93, fast and hot +2.76 dBm; fast and cold +2.70 and +4.05 dBm at 76 and 81 GHz with 1.547 V of VCE.
- Reference profile, the final bank and block mirrors, two dbl80 tail cells and the drawn core: the bank takes VBE/R off the reference, so every stage current rises by 1.32 at slow and hot and falls to 0.68 at fast and cold. At commit f636a2e (footer generators on the followers, eight tail cells, the schematic with estimated wire loads) it gave -1.75, -2.13 and -2.83 dBm at slow and hot at 76, 78.5 and 81 GHz and met every other corner, with 1.66 V of VCE at fast and cold, which the two tail cells fixed (below). With the drawn core, `.ci/run` at commit cd48858 gives -1.45 dBm worst (slow and hot, 81 GHz) and every corner above -3 dBm.
A stand-in run that scaled the bench reference by T/300 K (probe deck, not kept) had shown -3.4 dBm at slow and hot and -3.6 dBm at slow and cold at 78.5 GHz on the first attempt's doublers, which set the strength of the profile.

## Push-push devices near peak transit frequency converted less
The plan asks for push-push devices near the current density of peak fT at slow and hot. On the dbl80 block driven with 0.2 V a side of ideal 40 GHz drive at slow and hot, the in-phase 80 GHz current over the mean was 0.50 with Nx = 4, 0.47 with Nx = 2 (with xfmr80 retuned for its smaller collector) and 0.47 with Nx = 6. In the chain, dbl40 with an Nx = 6 pair gave 0.120 V at its collectors against 0.133 V, and an Nx = 2 pair with Nx = 1 followers 0.113 V.
Cause: a pulsed pair carries two to three times its mean current at the top of each pulse, which on Nx = 2 is past the Kirk knee at 125 C (fT falls from 242 GHz at 2.1 mA a unit to 155 GHz at 5 mA), and a larger pair loads its follower more.
Fix: both pairs stay at Nx = 4. The rule is wrong for a pulsed pair and is stated so in the README.

## dbl40 coupling capacitors left unmatched
A run at slow and hot at 81 GHz gave -33.8 dBc of spurs, against -79 dBc before.
Cause: XCc1 was resized to 300 fF and XCc2 left at 150 fF, so the pair's two halves differed and the input frequency leaked to the output.
Fix: XCc2 matched to XCc1.

## Follower generators: accuracy against drive
Three follower generators were tried in both doublers, each with `signoff sim signoff/pamquad.toml wake` and `chain` at the five corners.
- Cascoded, on a level-shifted footer line like inbuf and the PA (a device with its gate on the rail over a cascode and a footer): stage currents within 2.7%, but the push-push bases saw 0.40 (dbl40) and 0.57 (dbl80) of the follower drive at slow and hot, and the chain gave -3.66 dBm there at 78.5 GHz. The follower emitter sits 0.52 to 0.64 V above vss, the stack needs about 0.45 V, and at the trough of a 0.3 V swing the cascode left saturation, so the follower could not sink the current its emitter node needs.
- A footer under a device with its gate on the rail, no cascode: -2.13 dBm at slow and hot, but the footer sits 0.3 V above its reference footer's drain, so the followers ran 19% high at typical and moved by -9 to +14% over the corners. With the rail device doubled and the footers trimmed it fell to -12.3 dBm at slow and hot, since the wider drain loaded the emitter node. On the drawn core this generator left the push-push bases at 0.52 to 0.61 of the follower drive and the chain at -4.40 dBm at slow and hot, 81 GHz.
- Two devices with both gates on a narrow diode line, as in the first chain: the push-push drive holds, and the chain meets its output row. The doubler stage currents run 7 to 9% high at the fast corners, since the stack copies its diode at another drain voltage.
The last is kept. The stage-current row is open with its figure.

## PA: smaller devices and the 5 kOhm cascode feed
On the PA drive bench (1.5 mA of 80 GHz current into the xfmr80 primary), common-emitter pairs of Nx = 5, 6 and 8, each with xfmr80 rematched, gave -3.42, -3.16 and -2.94 dBm at slow and hot, and an Nx = 6 cascode lost 0.7 dB.
Cause: at 80 GHz the bases take their power in rb, which grows as the device shrinks, more than fT gains.
Fix: the PA keeps Nx = 8 and Nx = 10 at a 14 mA tail.
At slow and hot the 5 kOhm cascode feed drops 0.34 V of base current, against the 0.05 to 0.15 V of the plan, and leaves the common-emitter pair near saturation; a 1.1 kOhm feed gave 0.4 dB more in a stand-in run. The feed stays at 5 kOhm, and the PA bases now take their DC through 2 kOhm from the xfmr80 tap, which brings the common-emitter forward VBC at slow and hot from 0.44 to 0.30 V.

## xfmr80 primary at 80 pH took dbl80 over the VCE row
With l1 at 80 pH the chain reached 1.561 V of VCE in the dbl80 pair at fast and cold at 81 GHz.
Cause: at fast and cold the overdriven PA input is lightly loaded (about 400 ohm), so the primary impedance rises where dbl80 carries the most current.
Fix: 60 pH.

## Bank stage currents and MOS stress over five corners
The first wake runs at five corners gave stage currents 10.5% low at slow and cold and up to 21% high at fast and hot, and a bank bench found 1.66 to 1.72 V across level-shifter loads, leg cascodes and branch pull-ups at fast and cold.
Cause: every copy worked at a different drain voltage from the device it copied, and floating nodes were kicked past the rails on the enable edges.
Fix: cascoded copies on a level-shifted footer line in every block and in the bank, 24 fF on the level-shifter outputs and on the inbuf leg node, a 300 fF MIM from the PMOS cascode line to the rail, and no pull-down on nodes that a stack must leave free. A first run with the reference profile still read 1.71 V on the inbuf leg node at fast and cold, which its 24 fF MIM fixed.

## dbl80 push-push VCE overshoot as the tone comes on
With eight 250 fF bypass cells on the dbl80 tail, the chain at fast and cold reached 1.663 V of VCE in the push-push pair at 76 GHz (`signoff sim signoff/pamquad.toml chain --corner fast_cold --samples 0 --at fin=19.0e9`), 0.14 ns after the tone came on, against 1.40 V once settled.
Cause: with 2 pF on it the tail node lags the drive, so for the first cycles the pair draws far more than its tail current and the collectors overshoot. A lower xfmr80 primary (52 pH) gave 1.631 V and faster base feeds (1 kOhm) 1.694 V.
Fix: two cells (500 fF). The same run gave 1.482 V, and slow and hot at 76 GHz gained 0.3 dB (-1.44 against -1.75 dBm). Four cells gave 1.585 V.

## dbl80 follower drive on the drawn core
On the first drawn core the doubler bench (`signoff run signoff/dbl80.toml`) gave push-push bases at 0.55 to 0.65 of the follower drive over the five corners, against 0.90 at tt on the schematic without wire loads, and the chain at slow and hot, 81 GHz, lost 1.3 dB to the schematic.
Cause: the follower stacks were interleaved ABBA over the whole generator row, so each emitter bus ran the full row beside the other's and beside the stacks' middle nodes. Magic put 49.5 fF of wiring on each emitter node.
Fix: each follower's stacks on its own side of the axis, with its emitter and middle buses over that half only: 37.8 and 34.3 fF, and 0.69 at tt (`signoff sim signoff/dbl80.toml doubler --corner tt`). The row `dbl80_drive` stays open with its figure.

## Reference HBTs stopped the power-down operating point
The first clean-clone CI run stopped the wake bench at slow and cold, and a later pdown run at slow and cold (-40 C), with "Transient op failed, timestep too small, trouble with xdut.xbias.xqr1".
Cause: in power-down the reference HBTs carry no current and their joined emitters floated behind the open XMNR, and at -40 C the HBT's thermal node and the floating node left the operating point undecided.
Fix: self-heating off in XQr1 and XQr2 (`selft=0`; at 40 and 100 uA it is negligible), and a 0.5 um PMOS that lifts their emitters to the rail in power-down, so both HBTs sit firmly off. The wake and pdown runs then converged at all five corners, with the same figures at the corners that had run before.

## Chain model too slow for the sequencer bench
The first model made the seq bench take 49 s, nearly all of it in the model, and it read 0.00 dBm with every enable low until an input moved.
Cause: the model advanced every stage every 0.1 ns through the whole run, evaluating its output twice a step, and nothing evaluated the output at time zero.
Fix: the model steps at 0.5 ns, and only while a stage is waking or decaying, waits for an enable otherwise, and evaluates its output at time zero. Each step is the exact first-order update, so the larger step costs no accuracy. The seq bench now takes about 5 s.

## Clock buffers ahead of the clock gate
The first routed sequencer had five clock-tree buffers between the `clk` pin and the gate, which would switch at 100 MHz in power-down whatever the gate did.
Cause: the stock flow builds the tree from the clock pin.
Fix: the tree is built behind the gate alone (`-clk_nets clk_gated`), so `clk` drives the latch and the AND gate straight from its pin.

## Power-down current counted the clock edges many times
With the clock running in the `pdown` deck the figure read 18.4 uA at fast_hot, against 5.7 uA.
Cause: `idd_ua` was the mean over the samples of the quiet window, and the simulator crowds its time steps around every clock edge, where the current peaks.
Fix: the mean is taken over time. A unit test holds a current whose samples crowd at its peaks.

## Power-down operating point at slow_cold with the logic in the deck
Once the routed sequencer was in the `pdown` deck, the run at slow_cold stopped with "Transient op failed" (trouble in the reference HBT of the bank), and `mos_stress_pdown` could not be measured there. Without the logic the operating point had already failed every method but the simulator's transient fallback.
Cause: HBTs at zero current at -40 C with self-heating stall the gmin and source stepping, and the logic's latches now stop the transient fallback too. Nodesets on the reference, larger gmin factors, more iterations and a later logic supply did not help.
Fix: the bench's rails rise from zero over 10 ns, so the operating point is the trivial one and the circuit powers up in the transient. The figure then still carries the charging of nodes that only leakage feeds, 6.09 uA against 5.71 uA at fast_hot.

## KLU in the power-down and wake decks
With ngspice's KLU solver in every transient deck, the `pdown` run at slow_cold and the model's wake run at slow_hot stopped in their operating point, while the RF decks gave the same figures to the last digit in about 30% less time.
Cause: with the enables low the HBTs sit at zero current, and the KLU path of the operating point does not recover there as the default solver does.
Fix: KLU stays in the RF decks only (`chain`, `doubler` and the model's front and back runs). The `wake`, `pdown`, `pa_cm` and model wake decks keep the default solver.

## Reference output quad in saturation at slow and hot
The first reference cell had 0.29 V across each emitter resistor and the 2 kOhm level shift of the old PMOS diode leg. At slow_hot the PA branch ran at 1.222 of typical against the cell's own 1.28, and 110 uA of reference raised the stage currents by only 3% (a DC deck of the chain with the enables held high, outside CI).
Cause: the output quad's collector sits one level shift under the PMOS diode gate, 0.53 V at slow_hot, while its base sits at VBE plus the degeneration, 1.08 V, so its base-collector junction was forward by 0.55 V.
Fix: 0.2 V across the resistors with four instances a side, which keeps the quads' ratio under 1% of the HBTs' Is spread, and a 250 ohm level shift at 430 uA. The junction then stays within 0.36 V of forward bias at slow_hot.

## dbl80 diode drawn as one wide finger
With the branch at 400 uA and the dbl80 diode as one 4 um stack, dbl80 fell from 10.59 to 8.98 mA at tt (the same DC deck).
Cause: the 1 um fingers of the unit diode sit at a higher threshold than a 4 um finger, and the generators were sized against the narrow unit.
Fix: four separate 1 um stacks, drawn two a side of the leg stack at the centre of the generator row.

## Block copies over the mismatch samples
With the new reference in place, the same DC deck over 16 fixed seeds at tt (outside CI) spread the stage currents by 6.1% (inbuf), 3.4% (dbl40), 4.1% (dbl80) and 4.5% (PA), one sigma, against the 2% that the tails need.
Cause: each block's diode was one 100 uA unit of the generator's own density, 0.13 to 0.72 um2 of gate, and its threshold spread set every copy.
Fix: branches four times larger with diodes of four units, and the inbuf and PA footers at twice their length and width. That gave 1.7, 2.2, 1.8 and 1.2%, with dbl40 reaching 8.7% against its design value in one sample, so its branch and diode were doubled again: 1.8% and 6.3% at worst.

## Output at slow and hot with the reference 10% low
With the stage currents of the plan, the chain at slow_hot and 81 GHz gave -3.005 dBm at 90 uA of reference on the extracted core (`signoff sim signoff/pamquad.toml chain --corner slow_hot --at fin=20.25e9 --at iref=90e-6,100e-6,110e-6`).
Cause: the resistor ratio gives slow_hot 1.266 of typical, under the 1.323 of the old cell, and the extracted core costs 0.8 dB there against its schematic.
Fix: one branch at a time 10% higher gave +0.42 dB (dbl40), +0.32 dB (PA) and +0.22 dB (dbl80), and every stage 7% higher +0.94 dB for about 5 mW at tt, so every stage current was raised by 7.5% through the reference ratio. `signoff run signoff/pamquad.toml` at commit d2f7ce7 then gave -2.02 dBm at 90 uA and 1.478 V of VCE at 110 uA.

## Operating point on the reference quads
The wake run at slow_cold stopped in its power-down start with a 1 um wide rsil, and later four of the 16 mismatch samples of the chain at tt and the model's back deck at fast_hot stopped with "Timestep too small; trouble with xdut.xbias.xqr1".
Cause: every failing run first printed a NaN in the self-heating of an HBT, after which every node was NaN. The four reference HBTs joined at all three terminals made it more frequent: with one emitter resistor to each instance the failing samples and the back deck converged.
Fix: one emitter resistor to each instance. A scratch set of 131 operating points outside CI (the five corners at 90, 100 and 110 uA with and without KLU, power-down starts at each corner, and 16 seeds each at tt, slow_hot, fast_cold and fast_hot and in the power-down start at slow_cold) still stops at one to three points with every variant that was tried: self-heating off in the quads, a nodeset on the `iref` pin, a shunt across the reference quad, a larger gmin, and a transient operating point without Newton steps. Each of those fixed some failing points and broke others; the nodeset broke one mismatch sample and the model's wake deck at fast_hot in a clean-clone run. The chain as built converged at every point that CI runs, in two clean-clone runs at commits 0c19539 and 8ab3a27. The same points fail on the first design too (two of them at slow_hot with 110 uA and mismatch), so the operating point over corners and crossings stays open work.

## Branch lines kicked under vss on enable
`mos_stress_wake` read 1.655 V at fast_cold, drain to bulk of XMPC2 (`signoff run signoff/pamquad.toml` at commit d2f7ce7).
Cause: the dbl40 line dipped 78 mV under vss, and the others 34 to 71 mV, as the cascode gates of the enlarged branch stacks fell from the rail and coupled through their gate-drain capacitance. The old 180 fF MIMs were small against the wider stacks. The original 1 um gate switches alone gave 1.653 V.
Fix: 1 um switches and MIMs of 3 pF (dbl40), 1.5 pF (inbuf, dbl80) and 0.5 pF (PA) on the lines: 1.608 V (`.ci/run` on a clean clone at 8ab3a27).

## dbl80 push-push VCE at fast and cold with the flatter profile
The chain at fast_cold and 76 GHz reached 1.542 V of VCE in the dbl80 push-push pair at 100 uA and 1.584 V at 110 uA, still rising at the end of the 3 ns run (`signoff run signoff/pamquad.toml` at commit d2f7ce7).
Cause: the resistor ratio gives fast_cold 0.795 of typical against the 0.683 of the old cell, and with the 7.5% raise dbl80 carried 25% more core current there.
Fix: the dbl80 tail at 25 units (2.8 mA) instead of 29: 1.492 and 1.540 V (`.ci/run` on a clean clone at 8ab3a27), for about 0.06 dB less at slow_hot, 81 GHz and 90 uA.

## Stage currents against the resistor-ratio profile
With the new bank the stage currents read 1.0% off their design values at tt, 3.4% at slow_cold, 7.2% at slow_hot, 4.9% at fast_cold and 6.6% at fast_hot (`.ci/run` on a clean clone at 8ab3a27), against 3%.
Cause: the bank's branches follow the reference within 0.5%, but each block's copy moves with process (3.4% under at ss, 3.4% over at ff for inbuf, in the DC deck), and at slow_hot 110 uA the dbl80 branch reaches its PMOS compliance. This is the fourth attempt on the row.
Fix: none yet; the row stays open with its figure.

## dbl80 drive on the new core
With the dbl80 diode as four 1 um stacks at 430 uA, the tail at 25 units and the followers at 3.9 mA, the doubler bench gave push-push bases at 0.60 (fast_cold) to 0.72 of the follower drive (`.ci/run` on a clean clone at 8ab3a27), the fourth attempt on `dbl80_drive`, against 0.9.
Cause: as before, the wiring of the drawn emitter nodes.
Fix: none; the row stays open with its figure.

## PA tail fault not caught on the PA benches
The planted fault `pa_tail_one_mim` (the PA tail bypass as one 1 pF MIM) left `pa_cm_ring` at 0.0081 at worst, against 0.0089 without it.
Cause: the `pa_cm` and `stab` benches fed the PA an ideal 100 uA into `ib`, where the bank's PA branch gives 448 uA at typical (operating point of the `stab` deck at tt), so they ran the PA at about a quarter of its current.
Fix: both benches bias the PA from the bank with its enables high (`benches/pa_bias.sp`). The fault reads 1.67 at fast_hot, 0.91 at fast_cold and 0.41 at tt, and is caught (`.ci/run` on a clean clone at 70d3552).

## Leg stack shorted to ib in the drawn core
The first layout with four diode stacks failed LVS with the leg net merged into `ib`.
Cause: the script labelled `ib` on the first diode stack only and sent every other stack that was not labelled down the leg's route.
Fix: the label and the leg route are decided separately.

## Output and VCE over the spread of the bank's copy ratio
The bank of commit aa2d13d copied the reference at the ratio of an rsil to an rppd resistor. With the rsil sheet set three sigma of that ratio from typical (`signoff sim signoff/pamquad.toml chain_ratio --corner slow_hot --at fin=20.25e9 --at rsil_sheet=6.38`, and the same at fast_cold, 19 GHz and 7.38 ohm/sq), the chain gave -3.38 dBm at slow_hot and 81 GHz and 1.574 V of VCE in the dbl80 push-push pair at fast_cold and 76 GHz.
Cause: the kit's statistical library draws the two sheets apart (4.67% and 3.3% one sigma), so the ratio spreads 17% at three sigma, and every stage current followed it at a gain of one, while the corners move both sheets together.
Attempts, each on the extracted dbl80 at those two points, with a copy of the project for each variant:
- Half of the leg's drop from a difference of VBE: sixteen Nx = 10 output devices at 1/18 of the reference's density over rppd, the reference's rsil drop cut to 84 mV, and the PMOS headers twice as wide. -2.50 dBm and 1.560 V. A DC deck of the chain outside CI had shown that a leg without rsil gives no wider window, because the Vt ln term compresses its own profile: the stage currents then moved only from 0.93 of typical at fast_cold to 1.09 at slow_hot, and a 10% high reference took fast_cold past the current at which the pair reaches 1.55 V.
- As the first with every stage 3% lower: -2.87 dBm and 1.550 V.
- As the first with the dbl80 tail at 22 units instead of 25: -2.87 dBm and 1.506 V. With the 3% as well: -3.25 dBm and 1.495 V.
- As the third with the dbl80 footers twice their top devices (below) and every stage 3% higher: -2.45 dBm and 1.522 V.
Fix: the last one with the dbl80 tail at 21 units and a 400 ohm level shift in the bank, which gives -2.60 dBm and 1.501 V (`signoff run` at f45e87c). The tail costs about 0.12 dB at slow_hot for each unit that it loses, and takes about 18 mV off the pair's VCE at fast_cold.

## The bank cascode of the dbl80 branch at slow and hot
With the bank of the first attempt above, the dbl80 branch's cascode XMPC3 had 0.126 V against its saturation voltage of 0.201 V at slow_hot with 110 uA of reference, and the branch gave 2.0% less than the bank's leg (operating point of a DC deck of the chain, outside CI).
Cause: the dbl80 line sat at 1.13 V, the gate that its generator stacks need at their current density, which leaves 0.3 V for two PMOS whose saturation voltages are about 0.2 V each at 125 C.
Attempts, in the same DC deck:
- PMOS cascodes at 0.13 um instead of 0.26 um: 0.117 V against 0.181 V.
- The dbl80 cascode twice as wide: its header lost the room instead, and the branch gave 5% more than the leg.
- The dbl80 branch without a cascode, on a 1 um header: 35% over the leg at typical, because every header works at only 0.1 to 0.18 V.
Fix: every dbl80 footer twice its top device, drawn as three-finger stacks, which lowers the line by 0.1 V, and a 400 ohm level shift in place of 500 ohm. XMPC3 now has 0.219 V against 0.197 V, and every branch lies within 0.9% of the leg at slow_hot and 110 uA and within 2.4% at every corner (the same DC deck at commit ed9c311). The doubled footers changed the output at slow_hot and 81 GHz by +0.05 dB on the extracted core.

## Stage currents against the profile, fifth attempt
With the new bank and the saturated dbl80 branch, the stage currents read 0.1% off their design values at tt, 4.2% at slow_cold, 5.4% at slow_hot, 4.2% at fast_cold and 5.1% at fast_hot (`signoff run` at f45e87c), against 3%.
Cause: the branches follow the leg, but each block's NMOS copy still moves with process. At slow_hot the inbuf tail runs 5.3% under the leg's profile and at fast_cold 3.9% over it.
Fix: none; the row stays open with its figure.

## dbl80 drive on the core with doubled footers
With the footers twice their top devices and the tail at 21 units, the doubler bench gave push-push bases at 0.604 (fast_cold) to 0.726 of the follower drive (`signoff run` at f45e87c), against 0.9. This is the fifth reading of the row on a drawn core, and its cause is unchanged.

## Operating point of the new quads over the mismatch samples
`make yield` on the new bank (commit f45e87c) stopped at two of the 16 samples at slow_hot, 14 and 15, with "Transient op failed, timestep too small" after a NaN in the HBT temperature limiter. Every run of the configuration itself had converged.
Cause: the operating point with KLU passes through dynamic gmin stepping on every run, and with the sixteen low-density output devices self-heating in the quads, two samples left it on a NaN. The same decks converged without KLU, and with KLU once the quads' self-heating was off.
Fix: self-heating off in the twenty quad devices, which dissipate 21 uW an instance at most, under 0.3 K. The operating point over corners and crossings with the solver that CI uses is still open work of its own.

## KLU operating point over the mismatch samples, faults and corners
The clean-clone `.ci/run` at commit 3218c93 stopped in two places with "Transient op failed, timestep too small": the chain at typical for mismatch sample 16 (`spur_mismatch`), and the model bench's own chain run at slow_hot under the planted fault `dbl40_on_d80_branch`, so the fault was not shown. Both passed through dynamic and true gmin stepping after a NaN in the HBT temperature limiter.
Cause: the KLU path of the operating point. The same decks converged with ngspice's default solver, which costs about 40% more time in the RF decks, more than the CPU budget has left.
Attempts:
- Lower gmin, more gmin steps, no initial iteration and a transient operating point: each still failed on sample 16.
- A 1 TOhm shunt on every node (`rshunt=1e12`): sample 16 and the faulted model run converged, but the next clean-clone `.ci/run`, at commit cca771c, lost every chain, model and doubler run at slow_cold to the same error.
- Ten times the pivot threshold (`pivrel=1e-2`): the clean-clone `.ci/run` at commit ab53b4d lost mismatch sample 12 at typical, and took 174 CPU minutes against 158.
Each attempt was then checked on the operating point alone of every KLU deck of that run, the faulted model run and the 32 runs of `make yield` (96 decks, a scratch script outside CI), which reproduced each failure of the clean-clone runs. `gmin=1e-10` failed one deck, `pivrel=1e-1` two, and `rshunt=1e14`, `1e15` and `1e16`, tighter `abstol` and `vntol`, and the default solver none.
Fix: `rshunt=1e15` in every KLU deck, the middle of the three shunts that held, which carries femtoamperes.

## Level shifters enabled without the logic rail
The `powerup` bench at typical (`signoff sim signoff/pamquad.toml powerup --corner tt --schematic` at commit 22f5929) drew 18.6 mA with `vdd12` at 0 V and the other rails up.
Cause: as the 1.5 V rail rose, the cross-coupled PMOS loads of each shifter settled with the enabled side high, since neither input NMOS had a gate voltage without `vdd12`. The line clamps took their gates from inverters on `vdd12`, so they were off too.
Fix: a detector on the bias rail, a weak PMOS and an NMOS whose gates are `vdd12`, whose output `no12` is high while `vdd12` is absent and pulls every shifter's enabled output to vss. The line clamps take their gates from the shifters' disabled outputs. The same run then gave 0.51 uA before `vdd12` rose and 1.45 uA after (commit 2e7c0ca).

## Logic rail detector kicked over the rail
The first detector, with a 0.15 um by 10 um pull-up, gave 1.618 V from drain to source of its NMOS at fast_hot in the `powerup` run.
Cause: as `vdd12` rose, the channel charge of the long pull-up's gate pushed `no12` 43 mV over the rail before the NMOS turned on.
Fix: a 2 um pull-up, with a fifth of the gate charge: 1.594 V at fast_hot, now from XMNW2 (`signoff sim ... powerup --corner fast_hot --schematic` on the working tree after commit 22f5929).

## Shifter outputs and branch lines kicked under vss on enable
`mos_stress_wake` read 1.608 V at fast_cold in the clean-clone `.ci/run` at commit ed9c311, 8 mV inside the 50 mV margin that the lv MOS keep under 1.65 V, from gate to source of XMPL5.
Cause: the falling inverter output that turns the shifter's input NMOS off coupled through its gate-drain capacitance into `pa_hi`, which floats until the cross-coupled PMOS lifts it, 33 mV under vss on its 24 fF MIM.
Fix: 96 fF on every shifter output, with 54 fF tried first (1.595 V). The PA line then dipped 22 mV under vss as its cascode gate fell (XMPC4, 1.597 V), so its MIM went from 0.5 to 1 pF. The wake run at fast_cold then gave 1.593 V, from drain to bulk of XMPC3 (`signoff sim ... wake --corner fast_cold --schematic` on the working tree after commit 2e7c0ca).

## Bank lines over the rail at power-up
The `powerup` run at the crossing `split_high_low_hot` (`make crossings` on the working tree after commit ed9685b) read 1.599 V, drain to bulk of XMNW2, with the `pdown` run at fast_hot close behind at 1.594 V.
Cause: as the reference pin rose after the rails, the base-collector capacitance of the sixteen output devices pushed `pcas` and `pgate` 24 mV over the rail against their 0.5 um pull-ups.
Fix: 4 um pull-ups on both lines: 1.585 V there and 1.582 V at fast_hot.

## Operating point of the wake deck at a crossing
The `wake` run at the crossing `split_low_high_hot` stopped with "Transient op failed, timestep too small" after a NaN in the HBT temperature limiter (`make crossings` on the working tree after commit ed9685b), while the chain decks converged at every crossing.
Cause: with the rails held up and every enable low, the HBTs sit at zero current, the state in which the default solver's operating point had already failed at -40 C in the `pdown` deck.
Attempts, each on the wake deck at the five corners and nine crossings:
- A 1 POhm shunt on every node, which holds the KLU decks: `split_low_high_hot` converged and `split_low_high_cold` stopped.
- Rails rising from zero over the first 10 ns, as in the `pdown` deck: slow_cold stopped in the operating point, and two crossings hung in their first nanoseconds.
Fix: rails from zero, and no operating point (`uic`), so every node starts at zero with its rail. The bank has 90 ns to settle off before `en` rises. All five corners, the nine crossings and the 16 mismatch samples at typical ran through (`signoff sim` of the wake bench on the working tree after commit 4bfa990).

## The core's sign-off outlived a failed flow
With the sequencer's flow failing, `make signoff` left the core's `signoff run` writing into the build folder after make had stopped, which ended a later run in the same place in SIGNOFF ERROR.
The first repair ran the core's sign-off in a process group of its own and sent SIGTERM to that group when the flow failed. With the flow made to fail after 20 s in a scratch clone, the core's DRC and five doubler runs went on to the end, because signoff starts every tool in a session of its own and did not act on SIGTERM or SIGINT while they ran.
Fix: the recipe freezes the core's run with SIGSTOP, kills its whole process tree, and waits for it, both when the flow fails and when make is interrupted. In the scratch clone with the flow made to fail after 20 s, make stopped at 21 s with the core's DRC and five doubler runs started, and `ps` showed no sign-off process left. SIGTERM to make's process group 10 s into the run gave the same.

## KLU operating point after the power-up repairs
The clean-clone `.ci/run` at commit 4604b71 lost every chain run at slow_hot at 100 uA (but not at 90 and 110 uA), the doubler run at slow_hot, the model bench's chain at slow_hot with the planted fault's run, and the `pdown` and `powerup` runs at slow_cold, each with "Transient op failed, timestep too small" after a NaN in the HBT temperature limiter. The bank's circuit had changed (the logic rail detector, larger MIMs and pull-ups), and the 1 POhm shunt that had held every KLU deck before no longer did.
Cause: the KLU path of the operating point, as before, and the default solver from zero rails at -40 C.
Each option set was checked on the operating point alone of the 79 decks of that run, the 32 decks of the yield sets (the typical sample decks with the headers of slow_hot and fast_cold) and the 9 chain decks of the crossings, by a scratch script outside CI:
- KLU with `rshunt=1e15`, as built: 114 of 120.
- KLU with `rshunt=1e14`: 119 of 120 (one yield deck at slow_hot).
- KLU with `rshunt=1e16`: 71 of 79, the chain decks at typical lost.
- KLU with `rshunt=1e15` and `noopiter`: 73 of 79. KLU without a shunt held every KLU deck of the 79 (the yield and crossing decks were not run with it), and `pdown` and `powerup` at slow_cold still stopped with `gmin=1e-13` in place of the shunt.
- The default solver with `rshunt=1e15` in every deck: 120 of 120.
Fix: the default solver with `rshunt=1e15` in every deck that computes an operating point. It had also held all 96 decks of the earlier check, so it is the only option set that held every deck of both. The RF decks take about 40% more time with it.

## CPU time on the default solver
The clean-clone `.ci/run` at commit 61b4bf5, with every deck on the default solver, exited 0 with every row as before, but took 28 min 27 s and 204 CPU minutes, over the 200 allowed.
Cause: the RF decks (chain, doubler and the model's block runs) take about 40% more time without KLU, and the model bench's longer block runs and the `powerup` runs added about 14 CPU minutes.
The operating-point check above was extended by the planted faults' decks (the rppd reference at slow_hot and 90 and 110 uA, and the model bench's chain with dbl40 on the dbl80 branch), 123 decks in all, with the RF decks on KLU:
- `rshunt=1e15` and a tenth of the default junction gmin (`gmin=1e-13`): 123 of 123. The clean-clone `.ci/run` at commit d1bd781 with it exited 0 in 33 min 5 s and 242 CPU minutes, but these checks ran beside it, so that time is no fair reading.
- `rshunt=1e15` with `gmin=1e-11`: 119 of the 120 without the faults' decks. With `pivrel=1e-2`: 118 of them.
- `rshunt=1e14`: 122 of 123, and `5e14` 121, each losing yield decks at slow_hot.
- `rshunt=2e15` and `rshunt=1e13`: 123 of 123.
Fix: KLU again in the RF decks with a 10 TOhm shunt on every node (`rshunt=1e13`), 0.15 pA at the rail. The decks without RF keep the default solver with 1 POhm shunts. One chain deck took 55 s with it against 97.5 s on the default solver at slow_hot and 81 GHz, and 160 s against 191 s at fast_cold and 76 GHz (four decks side by side on an otherwise idle machine). The clean-clone `.ci/run` at commit 2349e00 with it read 28 min 22 s and 205 CPU minutes, with these timing runs beside it for part of the time. The wake deck's steps may now grow to 0.25 ns between edges, which halved its time with every figure within 0.1% at fast_cold, and the powerup run is 500 ns long. The clean-clone `.ci/run` at commit 500e8bd took 17 min 13 s and 118 CPU minutes. The result depends on the shunt's value in no orderly way, so the check is to be repeated with every change of the circuits.
