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
