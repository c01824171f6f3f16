# Pamquad

Pamquad is the times-four LO multiplier of our 76 to 81 GHz FMCW radar sensor chip. It takes a 19 to 20.25 GHz PLL tone at 0 dBm from 100 ohm differential and delivers at least -3 dBm of 76 to 81 GHz mixer drive into 100 ohm differential. It is built in IHP SG13G2 with npn13G2 HBTs, sg13_lv MOS and the kit's passives, and it is gated off between chirp frames.

```
 rf_in ->[AC couple, 100R]-> inbuf ==xfmr20==> dbl40 --xfmr40==> dbl80 --xfmr80==> pa ==xfmr_out==> lo_out
 19-20.25 GHz, 0 dBm         4.6 mA   20 GHz   8.5 mA   40 GHz   10.6 mA  80 GHz  15.5 mA 80 GHz     100R diff
                               |                 |                 |                |
 iref 100 uA --> bias ------ ib_buf ---------- ib_d40 ---------- ib_d80 --------- ib_pa
                  ^ en_bias en_dbl en_pa <-- pamquad_seq (clk 100 MHz, rst_n, en) --> ready
```

`==` is a differential link and `--` a single-ended one. The currents are those at typical. Every stage current is mirrored from a 430 uA branch of the bias bank (860 uA for dbl40) by sg13_lv NMOS generators, and follows `iref` at a gain under one, so no stage sits on a bare base voltage, and every one follows the bank's temperature profile (see below). dbl80 is drawn (`layout/dbl80.py`), and every chain run simulates its extracted netlist.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, the operating conditions, every row at every corner, the curves, the wake-up and power-down behaviour, the sequencer's timing and the drawn core.

## Results

The figures come from `.ci/run` on a clean clone at commit 70d3552 with an empty HOME (`signoff run signoff/pamquad.toml` and `signoff run signoff/dbl80.toml`), with dbl80 simulated from its extracted layout in every chain, doubler and model run and the other blocks from their schematics. It exited 0, and both configurations end SIGNOFF OPEN: the rows that are not met are listed in `signoff/pending` with their figures.

| Row | Limit | Worst figure | Where | From | Status |
|---|---|---|---|---|---|
| Output power at 76, 78.5 and 81 GHz, typical (`pout_typ`) | at least -3 dBm | +2.47 dBm | tt, 76 GHz | transistors, extracted dbl80 | met |
| Output power at 76, 78.5 and 81 GHz, every corner (`pout`) | at least -3 dBm | -1.22 dBm | slow_hot, 81 GHz | transistors, extracted dbl80 | met |
| Output power across 72 to 86 GHz, typical (`pout_wide`, stretch) | at least +3 dBm | +1.46 dBm | tt, 72 GHz | transistors, extracted dbl80 | missed, gates nothing |
| Output power at 81 GHz, slow_hot, `iref` 90 and 110 uA (`pout_iref_slow`, project row) | at least -3 dBm | -2.09 dBm | 90 uA | transistors, extracted dbl80 | met |
| Peak VCE at 81 GHz, slow_hot, `iref` 90 and 110 uA (`vce_iref`, project row) | at most 1.55 V | 1.440 V | 110 uA | transistors, extracted dbl80 | met |
| Peak VCE at 76 GHz, fast_cold, `iref` 90 and 110 uA (`vce_iref_fast`, project row) | at most 1.55 V | 1.489 V | 110 uA | transistors, extracted dbl80 | met |
| Output power at 76 GHz, fast_cold, `iref` 90 and 110 uA (`pout_iref_fast`, project row) | at least -3 dBm | +0.86 dBm | 90 uA | transistors, extracted dbl80 | met |
| Output power at 81 GHz, slow_hot, copy ratio three sigma low (`pout_ratio`, project row) | at least -3 dBm | -2.59 dBm | rsil 6.38 ohm/sq | transistors, extracted dbl80 | met |
| Peak VCE at 76 GHz, fast_cold, copy ratio three sigma high (`vce_ratio`, project row) | at most 1.55 V | 1.502 V | rsil 7.38 ohm/sq | transistors, extracted dbl80 | met |
| Spurs at f/4, f/2 and 3f/4, every corner (`spur`) | at most -25 dBc | -57.2 dBc | fast_cold, 81 GHz | transistors, extracted dbl80 | met |
| Spurs at 78.5 GHz, 16 mismatch samples (`spur_mismatch`) | at most -20 dBc | -44.7 dBc | tt, sample 11 | transistors, extracted dbl80 | met |
| Peak VCE of every HBT, every corner (`vce`) | at most 1.55 V | 1.467 V | fast_cold, 76 GHz | transistors, extracted dbl80 | met |
| PA Rollet K, 1 to 200 GHz (`pa_k`) | above 1 | 9.82 | fast_cold | schematic | met |
| PA B1, 1 to 200 GHz (`pa_b1`) | above 0 | 0.0126 | slow_cold | schematic | met |
| PA common-mode ringing after a kick (`pa_cm_ring`, project row) | at most 0.1 | 0.0075 | slow_hot | schematic | met |
| Stage current error 100 ns after its enable (`settle`) | at most 5% | 1.51% | slow_cold | transistors, extracted dbl80 | met |
| Stage currents at the end of the wake run against their design values (`stage_current`, project row) | at most 3% | 5.40% | slow_hot | transistors, extracted dbl80 | open |
| Worst stage current against its design value, 16 mismatch samples at typical (`stage_current_mismatch`, project row) | at most 8% | 4.00% | tt, sample 12 | transistors, extracted dbl80 | met |
| Peak lv MOS terminal voltage through the wake-up, `iref` source running through power-down (`mos_stress_wake`, project row) | at most 1.65 V | 1.593 V | fast_cold | transistors, extracted dbl80 | met |
| Peak lv MOS terminal voltage in power-down (`mos_stress_pdown`, project row) | at most 1.65 V | 1.582 V | fast_hot | transistors, extracted dbl80 | met |
| Current of every rail with `vdd12` absent and after it rises, `en` low (`idd_no12`, project row) | at most 20 uA | 14.6 uA | fast_hot, after `vdd12` rises | transistors, extracted dbl80, routed sequencer | met |
| Peak lv MOS terminal voltage through the power-up (`mos_stress_powerup`, project row) | at most 1.65 V | 1.587 V | fast_cold | transistors, extracted dbl80, routed sequencer | met |
| Active power of both rails, 78.5 GHz (`pdc`) | at most 90 mW | 79.1 mW | tt | transistors, extracted dbl80 | met |
| Power-down current of every rail at 125 C, logic with its clock running (`idd_pd`) | at most 20 uA | 14.8 uA | fast_cold and fast_hot, both at 125 C | transistors, extracted dbl80, routed sequencer | met |
| Model against the chain, output power at 78.5 GHz (`model_pout`) | at most 1 dB | 0.18 dB | slow_cold | model against transistors | met |
| Model against the chain at -6 dBm, 78.5 GHz, tt and slow_hot (`model_drive`, project row) | at most 1 dB | 0.21 dB | slow_hot | model against transistors | met |
| Model output 100 ns after `en` against its settled power (`model_wake`) | at most 1 dB | 0.28 dB | slow_cold | model | met |
| Sequencer bench failures (`seq_bench`) | 0 | 0 | | RTL with the model | met |
| Unknown sequencer outputs after reset (`seq_reset`) | 0 | 0 | | RTL | met |
| Setup slack at the slow and fast corners, 5% derate (`flow_setup`) | at least 0 ns | 3.82 ns | slow | routed sequencer | met |
| Hold slack at the slow and fast corners, 5% derate (`flow_hold`) | at least 0 ns | 0.108 ns | fast | routed sequencer | met |
| Routing, DRC and antenna violations (`flow_drc`) | 0 | 0 | | routed sequencer | met |
| dbl80 in-phase 80 GHz current over its mean current (`dbl80_conversion`) | at least 0.5 | 0.749 | slow_hot | extracted dbl80 | met |
| dbl80 push-push drive over follower drive (`dbl80_drive`, project row) | at least 0.9 | 0.604 | fast_cold | extracted dbl80 | open |
| dbl80 DRC and LVS (`signoff/dbl80.toml`) | zero errors, match | 0 errors, match | | drawn core | met |

`vce_iref_fast` judges the same runs as `pout_iref_fast`, whose peak VCE the configuration printed before without a limit.

| Planted fault | What it is | Caught by |
|---|---|---|
| `pa_tail_one_mim` | the PA tail bypass as one 1 pF MIM | `pa_cm_ring` (1.67 at fast_hot, 0.91 at fast_cold, 0.41 at tt) |
| `reference_rppd_for_rsil` | the reference quad's emitter resistors drawn in rppd like the output resistors | `pout_iref_slow` (-3.80 dBm at 90 uA) |
| `dbl40_on_d80_branch` | dbl40 wired to the dbl80 branch of the bank | `model_pout` at slow_hot (21.0 dB) |
| `seq_pa_before_dbl` | `en_pa` set from the first synchroniser flop | `seq_bench` |
| `open_base_feed` | the via stacks from the push-push base-feed resistors to their lines left out of the layout | LVS of the drawn core |

Output power, worst of 76, 78.5 and 81 GHz at each corner, and the model against the chain at 78.5 GHz, from the same run:

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Worst output power (dBm) | +2.48 | +0.05 | -1.22 | +1.35 | +3.75 |
| Chain at 78.5 GHz, model bench (dBm) | +2.92 | +0.19 | -0.39 | +2.00 | +4.50 |
| Model at 78.5 GHz (dBm) | +2.90 | +0.01 | -0.45 | +2.03 | +4.45 |
| Chain at -6 dBm and 78.5 GHz, model bench (dBm) | +2.80 | | -1.76 | | |
| Model at -6 dBm and 78.5 GHz (dBm) | +2.74 | -0.45 | -1.97 | +2.02 | +4.47 |

Over the 16 mismatch samples of the same run (typical, 78.5 GHz) `pout_dbm` spreads from +2.68 to +3.26 dBm, against +2.92 dBm without mismatch. The devices added to the bank for power-up shift the draws of the fixed seeds, so these samples are not those of runs before commit 2e7c0ca.

### Reference tolerance, process spread and mismatch

The chain with the bank of commit aa2d13d, whose copy rested on an rsil to rppd ratio alone, against the chain as built. The rows come from the clean-clone run above. The first four rows under "before" come from runs with a copy of the chain deck that set the rsil sheet, the others from the clean-clone run at 8ab3a27. The 16 seeds come from `make yield`, at 8ab3a27 before and at aed11f4 now. The circuits of aed11f4 differ from those of the clean-clone run only in the bank's power-up devices, which leave the operating point alone but shift the draws of the fixed seeds, and `make yield` has not been run again on them.

| Case | Output, before | Output, now | Peak VCE, before | Peak VCE, now | Power, now |
|---|---|---|---|---|---|
| Copy ratio three sigma low (rsil 6.38 ohm/sq), slow_hot, 81 GHz | -3.38 dBm | -2.59 dBm | 1.28 V | 1.330 V | 79.2 mW |
| Copy ratio three sigma high (rsil 7.38 ohm/sq), fast_cold, 76 GHz | +2.11 dBm | +2.04 dBm | 1.574 V | 1.503 V | 79.6 mW |
| `iref` 90 uA, slow_hot, 81 GHz | -2.04 dBm | -2.09 dBm | 1.333 V | 1.353 V | 81.7 mW |
| `iref` 110 uA, slow_hot, 81 GHz | +0.39 dBm | -0.50 dBm | 1.477 V | 1.440 V | 91.3 mW |
| `iref` 90 uA, fast_cold, 76 GHz | -0.23 dBm | +0.84 dBm | 1.423 V | 1.443 V | 69.5 mW |
| `iref` 110 uA, fast_cold, 76 GHz | +1.44 dBm | +1.77 dBm | 1.540 V | 1.489 V | 77.1 mW |
| 16 fixed seeds at slow_hot, 81 GHz | -1.12 to -0.64 dBm | -1.72 to -0.95 dBm | 1.398 to 1.439 V | 1.386 to 1.424 V | 85.7 to 88.0 mW |
| 16 fixed seeds at fast_cold, 76 GHz | | +0.77 to +1.62 dBm | | 1.432 to 1.526 V | 71.8 to 75.3 mW |

`make yield` at aed11f4 gave, over the 16 seeds at slow_hot and 81 GHz, an output of -1.27 dBm mean with a sigma of 0.22 dB, so mean less three sigma is -1.94 dBm against the goal of -3 dBm. The peak VCE there averaged 1.406 V with a sigma of 12 mV, and the spurs reached -33.5 dBc at worst. At fast_cold and 76 GHz the peak VCE averaged 1.477 V with a sigma of 21 mV, so mean plus three sigma is 1.539 V against the goal of 1.55 V, and it reached 1.526 V at worst. The output there averaged +1.31 dBm with a sigma of 0.26 dB, and the spurs reached -48.0 dBc. Without mismatch the two points give -1.22 dBm at 1.398 V and +1.33 dBm at 1.467 V.

The window of stage current that the chain tolerates was found with the `chain_ratio` bench at further rsil sheets (`signoff sim signoff/pamquad.toml chain_ratio` at slow_hot, 81 GHz, 5.4 and 5.9 ohm/sq, and at fast_cold, 76 GHz, 7.9 and 8.4 ohm/sq, at commit ed9c311), with each point's stage currents from the DC deck of the chain. At slow_hot every row holds down to 0.896 of the corner's stage currents, where the output reaches -3 dBm. At fast_cold the peak VCE reaches 1.525 V at 1.148 of the corner's stage currents, the highest point run, and rises there by about 0.34 mV per percent, so every row holds up to at least that. The three tolerances take these shares of it:

| Tolerance | slow_hot, 81 GHz, low side | fast_cold, 76 GHz, high side |
|---|---|---|
| Window of stage current, against the corner's own | 10.4% | at least 14.8% |
| Reference 10% off, at a gain of 0.42 to 0.60 | 4.2 to 5.6%, -0.87 dB | 5.0 to 5.2%, +22 mV |
| Copy ratio three sigma off (rsil sheet 6.38 and 7.38 ohm/sq) | 8.1%, -1.37 dB | 8.4%, +35 mV |
| Mismatch, three sigma | 4.1 to 6.6% of each stage, -0.67 dB of output | 4.1 to 6.6% of each stage, +62 mV of peak VCE |

The stage shares are each tolerance's move of the four stage currents in the DC deck of the chain with the circuits of the clean-clone run, outside CI. The mismatch shares are three sigma of each tail's spread over 120 DC samples at tt (below), and three sigma of the output and peak VCE over the 16 seeds of `make yield`. At fast_cold the VCE spread comes mostly from the push-push pair's own mismatch, not from the stage currents. Taken together at three sigma each, the three fill 1.76 dB of the 1.78 dB between the output at slow_hot and its row, and 75 mV of the 83 mV between the peak VCE at fast_cold and its row, when summed as independent spreads. Summed as worst cases they exceed both.

The DC deck of the chain over 120 mismatch samples at tt, outside CI (`signoff sim` of a scratch configuration with `--samples 120 --schematic`, at commit aed11f4), spread the tails by 1.35% (inbuf), 1.84% (dbl40), 2.21% (dbl80) and 1.49% (PA), the followers by 1.90% (dbl40) and 2.18% (dbl80), and the bank's leg by 1.01%, one sigma. The dbl40 tail now meets the 2% goal with its eight separate diode stacks. The dbl80 tail lies over it: its diode is four 1 um stacks whose footers are now twice their top devices, so the small top devices set more of the copy than before (1.77% at commit aa2d13d, with equal footers and a tail of 25 units, in the review's own run). It stays over the goal, and `stage_current_mismatch` holds. The 16 fixed seeds of the clean-clone run at typical keep every stage current within 4.00% of its design value (`stage_current_mismatch`).

Forward base-collector voltage counted inside the device reaches 0.91 V at fast_cold. A trial copy whose push-push and PA collector taps sit 0.3 V higher, which takes the junctions out of forward bias, gave 2.158 dBm at typical and -0.564 dBm at fast and cold at 78.5 GHz, against 2.164 and -0.544 dBm as built then (`signoff sim signoff/pamquad.toml chain --corner tt,fast_cold --samples 0 --at fin=19.625e9` on both, with the layout of commit 87b26ec), so forward bias cost under 0.05 dB. That trial has not been repeated at the raised fast_cold current of the new bank.

The whole `.ci/run` at 70d3552 took 21 min 05 s on the 8 cores of this machine and 144 CPU minutes (user and system time of the run and every process under it, from `/usr/bin/time`), under the 30 minutes aimed at and the 200 CPU minutes allowed. On two cores that is about 75 minutes. At 500e8bd, with the same circuits and decks but for the two PA benches, which run in seconds, it had taken 17 min 13 s and 118 CPU minutes; the difference was not traced. A rerun on a clean clone at commit 9a13cb5, after changes to the documents and comments only, gave the figures of 500e8bd in 16 min 42 s and 114 CPU minutes, and so did one at c7717ca, after the benches' script and decks were tidied without a change of behaviour, in 16 min 44 s and 115 CPU minutes (cloned outside the workspace, so its lock check had no lock to compare). Passing runs at earlier commits of this change took 28 to 33 minutes and 204 to 242 CPU minutes, on the default solver or with other work beside them (`doc/failures.md`). The chain runs 3 ns from the operating point with a 0.2 ps maximum step. A 6 ns run at slow and hot at 81 GHz, the worst point, read 0.09 dB lower than the 3 ns run on the design of commit cd48858 (-1.55 against -1.45 dBm, with a copy of the chain deck), so the output of that corner is still settling by that much at 3 ns. A 0.4 ps maximum step read 0.16 to 0.34 dB lower at slow_hot and changed nothing at typical (`signoff sim` of a copy of the chain deck at 78.5 and 81 GHz, at commit 8e07bba), so the 0.2 ps step is kept.

## Design

Each doubler is a buffered push-push stage. An emitter-follower pair takes the differential drive from the transformer's secondary and drives the push-push bases through RF MIM capacitors. The push-push bases are fed 0.2 V under the rail through rppd resistors, and the joined emitters sit on an NMOS tail generator with a bypass built from small RF MIM cells that resonate near 2f. The tail fixes the average core current whatever the drive, so the emitter node settles where the pair's mean current equals the tail and the conduction angle follows drive, process and temperature. The node impedance is about Vt/I_tail, so it settles in picoseconds and leaves no slow bias node to wake.

The PA is a differential cascode in current switching. Its common-emitter bases ride on the 1.5 V rail through xfmr80 and a 2 kOhm tap, and its cascode bases on the 2.5 V rail through another 2 kOhm, so the two VBEs share the 1.1 V between the rails over temperature and both base feeds drop alike with base current. The interstage links are lumped doubly tuned transformers with Q = 15, a coupling factor k = (fH^2 - fL^2) / (fH^2 + fL^2) from the band edges and kit `cap_cmim` tuning capacitors, as in "Design of an 80-GHz frequency-multiplier-by-four with power amplification in BiCMOS process", chapter 1.

The bias bank sinks `iref` in a quad of diode-connected HBTs, each over its own 3.4 kOhm rsil resistor. Sixteen output devices of ten times the area, each over its own 11.8 kOhm rppd resistor, run at 1/18 of the reference's current density and feed a cascoded PMOS mirror, whose leg takes 215 uA and whose branches source 430 uA for inbuf, dbl80 and the PA and 860 uA for dbl40. Each output resistor carries the reference's rsil drop, 84 mV at typical, and a difference of VBE, Vt ln 18 or 75 mV. The rsil drop rises by 3100 ppm/K and the VBE difference with absolute temperature, so every stage current rises with temperature where the chain has the least gain. Only the rsil half of the drop rests on a ratio of two materials, whose sheets the kit draws independently, and the stage currents move by about 0.4 of that ratio's spread. The other half rests on rppd alone, whose spread the corners carry. The reference reaches the stages at a gain of about 0.5, and the four reference and sixteen output instances, each on its own resistor, hold the bank's own copy to 1.0% one sigma. The quads run from `iref` alone, so the bank has no self-biased cell to start.

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Stage currents against typical, by design | 1.000 | 0.798 | 1.215 | 0.840 | 1.280 |
| Stage current gain on `iref`, inbuf / dbl40 / dbl80 / PA | 0.56 / 0.55 / 0.53 / 0.57 | 0.60 / 0.57 / 0.55 / 0.60 | 0.42 / 0.54 / 0.52 / 0.56 | 0.50 / 0.52 / 0.51 / 0.52 | 0.53 / 0.52 / 0.51 / 0.54 |

The gain is the relative change of each stage's rail current over the relative change of `iref` between 90 and 110 uA, from the operating point of the chain with its enables high (a DC deck of the chain at the five corners with the circuits of commit aed11f4, outside CI). At slow_hot the inbuf tail runs short of headroom at 110 uA, so its gain falls to 0.42.

The factors are the bank leg's own current at each corner over its current at typical, and the stage-current row holds the blocks to them. Every branch follows the leg within 2.4% at every corner, with its cascode saturated. In inbuf and the PA each branch sets a cascode line and, one rppd drop below it, a footer line, so every footer works at its reference footer's drain voltage. Their diodes are four separate 107.5 uA unit stacks, with footers of 8 by 0.36 um (inbuf) and 4 by 0.26 um (PA). The doublers keep the two-device generator, a device over a footer with both gates on a diode line of four (dbl80) or eight (dbl40) separate unit stacks, because the follower emitters sit only 0.5 to 0.65 V above vss and must sink their current at the trough of a 0.3 V swing. dbl80's footers are twice its top devices, so its line sits 0.1 V lower and the bank's cascode keeps its room at slow_hot with 110 uA of reference. A branch pulled to vss leaves every generator off behind two stacked devices, and each branch line carries 0.5 to 3 pF of MIM so that the cascode gates of the bank, falling from the rail on enable, cannot kick it under vss. The lines are driven by branches four and eight times the first 100 uA, which charge them in a few ns, and every stage current is within 5% of its settled value 100 ns after its enable (`settle`). The sequencer releases `en_bias`, `en_dbl` and `en_pa` one 10 ns clock apart after a two-flop synchroniser and drops them in reverse order.

The enables reach the bank through level shifters on the bias rail, cross-coupled PMOS loads over input NMOS driven from `vdd12`. Without `vdd12` neither input has a gate voltage, and the rising bias rail left the shifters enabled. A detector on the bias rail, a 2 um PMOS and an NMOS whose gates are both `vdd12`, holds the enabled output of every shifter at vss while `vdd12` is absent, and the branch-line clamps take their gates from the shifters' disabled outputs, so the IP draws no more than in power-down until the logic rail is up and the sequencer leaves reset. With `vdd12` present the detector's PMOS stays weakly on, and its current is part of `idd_pd`. Each shifter output carries 96 fF, so the inverter edge that releases it kicks it at most 13 mV under vss, and the branch lines dip at most 18 mV under vss as the bank's cascode gates fall (the wake run at fast_cold of the clean-clone run).

### Stage currents

| Stage | Rail | Typical | Against the plan's 4, 5, 7 and 8 mA |
|---|---|---|---|
| inbuf | `vdd_buf` | 4.45 mA tail, 0.11 mA leg | as planned |
| dbl40 | `vdd_d40` | 2 x 2.29 mA followers, 3.82 mA core, 0.11 mA leg | the followers must slew a 300 fF coupling into the push-push base, and the core current sets the 40 GHz drive that dbl80 needs at slow and hot |
| dbl80 | `vdd_d80` | 2 x 3.98 mA followers, 2.23 mA core, 0.11 mA leg | the followers carry the push-push bases at 39 GHz with 0.2 V or more of drive; at 2.4 mA a block run with 0.3 V a side of ideal drive at slow and hot (a scratch deck, not kept) gave push-push bases at 0.76 of the follower drive. A core of 2.65 mA (25 units) took the push-push pair to 1.57 V of VCE at fast_cold with the bank's copy ratio three sigma high |
| pa | `vdd25` | 15.5 mA tail | a PA drive bench (1.5 mA of 80 GHz current into the xfmr80 primary, a scratch deck, not kept) gave -5.86 dBm at slow and hot at 78.5 GHz with the first PA stage and -3.66 dBm with this one |

The currents are those of an operating point of the chain at typical (the DC deck above). Every stage runs about 11% over its first design value, in two raises: 7.5% for the reference tolerance at slow_hot, and 3% for the spread of the bank's copy ratio, which also cut the dbl80 core from 25 to 21 units. Each raise and its runs are in `doc/failures.md`.

### Rules of the plan that did not hold

- Push-push devices near the current density of peak fT converted less, not more: a pulsed pair carries two to three times its mean current at the top of each pulse, which on a small pair is past the Kirk knee at 125 C. Both pairs stay at Nx = 4 (runs in `doc/failures.md`).
- Smaller PA devices, closer to peak fT, gave less output at slow and hot, because their base resistance takes more of the drive at 80 GHz. The PA keeps Nx = 8 and Nx = 10.
- The 5 kOhm cascode feed dropped 0.34 V of base current at slow and hot, not 0.05 to 0.15 V, and left the cascode no room for a reference 10% high. Both PA feeds are now 2 kOhm, and the cascode's drop at slow and hot is 0.14 V.
- Forward base-collector voltage counted inside the device reaches 0.7 to 0.9 V, against the 0.3 V target. The run that the rule asks for shows that it costs little (see the results).
- Every tail copy at 2% one sigma or less: the dbl80 tail spreads 2.21% over 120 DC samples, since its footers were doubled for the bank's cascode at slow and hot (see the results).

## Model

`model/pamquad_model.sv` is the real-number model of the chain for chip simulations, and runs in Icarus Verilog. It chains four stages, each a drive-to-output curve, a transformer response in dB against the input frequency, a dead time after its enable and a first-order constant. A stage's curve is a table of its input and output amplitudes at five drive levels from 0.3 to 1.5 times the 0 dBm drive, and is straight in dB between them: between its points k and k+1 a stage gives `out_k (x / drive_k)^s_k`, where `s_k` is the slope of that span in dB per dB. Under its lowest point a stage follows its small-signal law (x for inbuf and the PA, x^2 for the doublers), and over its highest point it keeps the slope of its last span. The output scales with each stage's share of its settled current. The datasheet lists its ports. Its defaults are the typical fit, and `+pamquad_params=FILE` replaces them.

The curve was `sat tanh(gain x^n / sat)` with n = 2 for the doublers up to commit 22f5929, fitted from 0.6 to 1.5 times the drive. Over 0.3 to 1.5 times the drive the doublers' output rises by 0.12 to 1.24 dB for each dB of drive, not by 2 dB, and that form, put through the 0 dBm point with the limiting level that fits the other four points best, misses the point at 0.3 times the drive by 2.2 dB (dbl40) and 3.3 dB (dbl80) at slow_hot. At -6 dBm the model of 22f5929 with its own fit read +2.55 dBm at tt and -3.14 dBm at slow_hot, against +2.80 and -1.76 dBm on the chain, so it missed by 0.25 and 1.38 dB. The points and slopes come from the runs of the table below at 6e7b030, and the old readings from the 22f5929 model in Icarus with the fits of `signoff sim signoff/pamquad.toml model --corner tt` (and `slow_hot`) at 22f5929.

The `model` bench (`model/fit.py`) makes its own block runs at the corner from the sign-off netlist, in which dbl80 is the extracted core:

- `model/front.sp` drives inbuf from the chain's source at 1.0, 0.6, 0.5, 0.3 and 1.5 times the 0 dBm EMF, in that order (1.6 ns at the first level, 0.6 ns at each of the others, measured over the last six input periods of each), through xfmr20 into dbl40, whose xfmr40 is loaded by dbl80. dbl80 sits there only as that load, with xfmr80 into 107 ohm of rppd. Two AC runs give the response of inbuf with xfmr20, and of xfmr40 into the dbl80 bases. The levels after the first fall in steps of at most 4.4 dB, and then the last rises to 1.5 times. The window of each level starts 0.3 ns after its step, by which time the dbl80 bases stand within 0.06 dB of their amplitude 1 ns after a falling step, and within 0.22 dB after the rising one (the same command at tt and slow_hot with levels of 1 ns, on 22f5929 with uncommitted changes, not kept).
- `model/back.sp` drives the xfmr40 primary through 5 ohm at 0.33, 0.50, 0.42, 0.25 and 0.15 V of 2 fin (1.6 ns at the first level and 0.4 ns at each of the others), with a 1% tone at fin, and loads dbl80 with the chain's own PA stage into 100 ohm. An AC run gives the responses of xfmr80 into the PA bases and of the PA with xfmr_out. dbl80 and the PA follow a step of drive within 0.1 ns, so the levels after the first are shorter than in the front run. The levels span the dbl40 collector swing from 0.3 to 1.5 times the drive, 0.18 to 0.38 V in the front runs at tt, slow_hot and fast_cold below. The same front run at slow_cold and fast_hot (the command of the table on 22f5929 with uncommitted changes to the model bench, whose front run was already this one) gave 0.17 V at slow_cold and 0.3 times the drive, and 0.49 V at fast_hot and 1.5 times.
- `model/wake.sp` is the chain with RF off and the enables one 10 ns clock apart. Each stage's constant comes from the 10 and 90% crossings of its rail current, and its dead time from its enable edge to the start of that exponential.
- The chain bench's own deck at 78.5 GHz, without its stress probes.
- At tt and slow_hot only, the same chain deck at -6 dBm, with its parameter `pin_dbm` set after `benches/chain_setup.sp`, in a folder of its own.

Each stage's curve is its five measured points, its input and output amplitudes at each level, sorted by drive. The spur at f/4 is the fin content that the front run leaves on the dbl80 bases times its transfer to the output in the back run, the spur at 3f/4 the same content times its mixing product with the drive, and the spur at f/2 the back run's own leakage of its drive. The model then runs with the sequencer RTL (`benches/model_tb.sv`), `en` rising just after a clock edge, and is read again at -6 dBm. `pout_err_db` is the model's settled output against the chain run at 78.5 GHz, `wake_err_db` the model's output 100 ns after `en` against its settled output, and `drive_err_db` the model against the chain at -6 dBm and 78.5 GHz (row `model_drive`, at most 1 dB). The decks share nothing, so they run side by side, each ngspice on one thread.

The chain at -6 dBm is one more chain run, so it is made only at the corners in `LOW_CORNERS` of `model/fit.py`, which a unit test holds to the corners of `model_drive`. `signoff sim` with `--corner` judges every row of the bench at the corners it names, so at any other corner it reports `model_drive` as not measured and exits 1 while `model_pout` and `model_wake` are met. `signoff run` judges the row at tt and slow_hot alone.

| Corner | Chain, 0 dBm | Model, 0 dBm | `pout_err_db` | `wake_err_db` | Chain, -6 dBm | Model, -6 dBm | `drive_err_db` |
|---|---|---|---|---|---|---|---|
| tt | +2.91 dBm | +2.90 dBm | 0.015 dB | 0.018 dB | +2.80 dBm | +2.73 dBm | 0.069 dB |
| slow_hot | -0.40 dBm | -0.45 dBm | 0.055 dB | 0.206 dB | -1.76 dBm | -1.98 dBm | 0.215 dB |
| fast_cold | +1.98 dBm | +2.01 dBm | 0.029 dB | 0.001 dB | | +2.00 dBm | |

The table comes from `signoff sim signoff/pamquad.toml model --corner tt` (and `slow_hot`, `fast_cold`) at commit 6e7b030. Run side by side with the same commands at 22f5929, the bench took 5.5 CPU minutes at tt and 4.7 at slow_hot against 3.7 and 3.3, and 1.5 and 1.4 minutes of wall time against 1.5 and 1.1 (`/usr/bin/time`). The longer block runs add 0.3 to 0.4 min to the front run and 0.1 min to the back run at each corner, and the chain at -6 dBm adds 1.3 min at tt and 1.0 at slow_hot (CPU time of each ngspice process), so a whole CI run, with its five corners and the fault's run at slow_hot, grows by about 6 CPU minutes. These runs were made on a lightly loaded machine, and the same commands took up to 1.5 times as much CPU time while other work was running.

The model is built from the blocks, so a slip in the chain's own wiring is what sets it apart from the transistors. The planted fault `dbl40_on_d80_branch` wires dbl40 to the dbl80 branch of the bank, so both doublers share the dbl80 branch. Its command runs the model bench at slow_hot alone, the corner whose chain run is shortest, where the model stood 21.0 dB above the chain at 0 dBm and 21.2 dB at -6 dBm, against 0.055 and 0.215 dB without the fault (the fault's command on a copy of 6e7b030 with the patch applied).

## Sequencer

`rtl/pamquad_seq.sv` synchronises `en` in two flops and releases `en_bias`, `en_dbl` and `en_pa` one clock apart from registered outputs, with `ready` three clocks after `en_pa` (the datasheet has the timing). A latch that is transparent while `clk` is low gates the clock while `en`, the synchroniser and every output are low, so the logic draws only leakage between frames.

`flow/run.sh` takes it through the stock OpenROAD flow for ihp-sg13g2 with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, builds the clock tree behind the gate alone, and then times the routed database one corner at a time with a 5% derate. Every port is asynchronous, so each has a 5 ns bound and no hold check. `make flow` writes the routed netlist as a SPICE subcircuit of kit cells through Yosys `write_spice`, and `flow/netlist.py` checks every instance against the routed Verilog in the kit's port order. The `pdown` bench runs that netlist on `vdd12` with `clk` at its pin, so `idd_pd` counts the logic.

The routed design is 30 cells and 909 fill cells (`make flow` at commit 04c47e3). With the gate closed nothing behind it switches, and the logic draws 2.56 uA at fast_hot, 125 C (1.15 uA of leakage, and 1.41 uA from the gate's own latch and AND input, which the running clock still toggles), over the 2 uA that the plan gave the logic and level shifters. With the gate open it would draw 30 uA. These figures come from a one-off run of the `pdown` deck at fast_hot with the logic on its own supply, at commit 04c47e3 and outside CI.

## Using it

The sign-off command `signoff` is a tool the project needs; it must be on the PATH, with ngspice 45, Icarus Verilog, KLayout with its Python module in `PYTHON_EXE`, Magic, Netgen, Yosys, OpenROAD, OpenROAD-flow-scripts in `FLOW_HOME` and Python 3. Only a run whose last line is SIGNOFF PASS is signed off. The model runs in Icarus Verilog.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages where they are missing, builds the sequencer for d_cosim, its routed netlist and the dbl80 GDS, and runs the chain at typical at the frequencies of the output rows (72 to 86 GHz) |
| `make flow` | runs `flow/run.sh` into `build/flow` and writes the routed sequencer as `build/flow/pamquad_seq.sp` |
| `make test` | the same set-up, the unit tests, then `signoff run` on `signoff/pamquad.toml` and, beside it, `signoff/dbl80.toml` |
| `make plots` | redraws the datasheet's curves and tables from a sign-off run's folder (`SIGNOFF_BUILD`, named by `RUN`), with a `pdown` sweep over temperature at tt and fast_hot |
| `make layout-png` | redraws `doc/dbl80_layout.png` from the GDS |
| `make yield` | runs the chain over the 16 fixed seeds at slow_hot and 81 GHz and at fast_cold and 76 GHz, outside CI for its time, and prints the mean, sigma and worst of the output, peak VCE and spurs of each (`benches/yield.py`) |
| `make crossings` | runs the chain at 78.5 GHz, `wake`, `powerup`, `stab` and `pa_cm` at every case of `doc/crossings.toml`, outside CI for its time, and fails if any run misses a row or stops |

`.ci/run` installs the Python packages, checks the tools, runs `make test` and prints `signoff/pending`. `make test` starts the core's sign-off in the background beside the sequencer's flow and the chain's sign-off. If the flow fails or make is interrupted, the recipe freezes the core's run and kills its whole process tree, because `signoff` starts each tool in a session of its own and was seen to hold SIGTERM and SIGINT while its tools ran.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| `chain` | the whole chain, 0 dBm at `fin`, 3 ns from the operating point, 0.2 ps steps | `pout_dbm`, `spur_dbc`, `vce_peak_v`, `vbc_fwd_v`, `pdc_mw` |
| `chain_ratio` | the same deck (`benches/chain_setup.sp`) with the kit's rsil sheet set by the row's `rsil_sheet` | as `chain` |
| `doubler` | the same chain, probing dbl80 (`signoff/dbl80.toml`) | `conversion`, `drive_ratio`, `vef_base_v`, `vpp_base_v`, `vpa_base_v`, `idd_ma`, `pout_dbm` |
| `stab` | the PA stage (xfmr80, its tap, the PA, xfmr_out) biased by the bank's PA branch, S-parameters 1 to 200 GHz | `k_min`, `b1_min` |
| `pa_cm` | the PA stage biased by the bank's PA branch, with a common-mode kick into its bases | `cm_ring_ratio` |
| `wake` | the chain with the sequencer in d_cosim, RF off | `settle_pct`, `current_err_pct`, `vce_peak_v`, `mos_peak_v` |
| `pdown` | the chain and the routed sequencer, `en` low and `clk` running from 175 ns, rails rising from zero over 10 ns, 300 ns | `idd_ua`, `viref_v`, `vce_peak_v`, `mos_peak_v` |
| `powerup` | the chain and the routed sequencer, `en` low, the 1.5 V and 2.5 V rails rising over 10 ns with `vdd12` at 0 V, `vdd12` rising at 250 ns and the reset released at 300 ns, 500 ns | `idd_absent_ua`, `idd_present_ua`, `idd_no12_ua`, `mos_peak_v` |
| `model` | block runs, the model fitted to them and one chain run at 78.5 GHz (`model/fit.py`), and at tt and slow_hot a chain run at -6 dBm | `pout_err_db`, `wake_err_db`, `drive_err_db`, the fitted parameters |
| `flow` | the sequencer through the stock OpenROAD flow (`flow/run.sh`), once | `setup_slack_ns`, `hold_slack_ns`, `violations` |
| `seq` | the sequencer and the chain model in Icarus (`benches/seq.sh`), then the sequencer alone through reset | `failures`, `unknown_outputs` |

Each deck writes its waveforms, and `benches/figures.py` turns them into figures. The RF decks (`chain`, `chain_ratio`, `doubler` and the model's block runs) use ngspice's KLU solver, which ran a chain deck in 55 s against 97.5 s at slow_hot and in 160 s against 191 s at fast_cold on the default solver, with a 10 TOhm shunt on every node (`rshunt=1e13`). With KLU alone, or with other shunts, the operating point stopped on a NaN in the HBT temperature limiter at one corner, sample or fault or another after each change of the bank. With this shunt it converged in all 123 decks of the sign-off, the yield sets, the crossings and the planted faults, as the default solver did (the check is in `doc/failures.md`, and must be repeated with every change of the circuits). The other decks keep the default solver with 1 POhm shunts (`rshunt=1e15`). The `wake` deck starts every node at zero with its rails and skips the operating point (`uic`), which failed there at a crossing with the rails held up and at slow_cold from zero rails. The spectrum is taken over the last 16 whole input periods, so f/4, f/2, 3f/4 and f are bins of one FFT. `vce_peak_v` is taken at the terminals over the whole run, `vbc_fwd_v` from each device's own base-collector voltage, which counts the drop in its collector resistance. `conversion` is the 80 GHz collector current of the dbl80 pair in phase with its collector voltage over its mean current, and `drive_ratio` the push-push base amplitude over the follower base amplitude. `current_err_pct` holds each stage's rail current at the end of the wake run against its typical value times the corner's factor. `mos_peak_v` is the largest voltage between any two terminals of any lv MOS of the IP at any instant, from the flattened deck and every saved node. `idd_ua` is the time average over the last 100 ns of every rail of the IP, the bias rail carrying the reference source's output device and `vdd12` the logic. `idd_no12_ua` is the larger of the same sum over the 100 ns before `vdd12` starts to rise and over the last 100 ns of the powerup run. The rails of the pdown bench rise from zero, because with the rails held up the HBTs at zero current at -40 C stop every operating-point method once the logic is in the deck. Nodes that only leakage charges are still settling at 300 ns, so the figure reads high: 6.09 uA at fast_hot against 5.71 uA from a held-up start on the first bank (`signoff sim signoff/pamquad.toml pdown --corner fast_hot`, on commits 44691b5 and 61016f6), whose stacks leaked less than the present 14.7 uA. The stab and pa_cm benches instantiate the chain's own PA stage (`pa_stage` in `circuits/pamquad.sp`), and bias it from the bank with its enables high (`benches/pa_bias.sp`), so that the PA runs at its own branch's current at each corner. Every deck that holds the bank takes its reference from `benches/reference.sp`, a cascoded PMOS source on the bias rail whose current is the deck parameter `iref` (100 uA unless a row sets it).

The seq bench drives `en` through clean sequences and through sequences broken by `en` at five phases against the clock, including pulses shorter than a clock, and checks the final state 150 ns after each. The settled output is the model's output after every enable has been high for 1 us. Each of these counts as a failure:

- an enable released or dropped out of order, or in the same clock as its neighbour
- `en_pa` later than 50 ns after `en`
- `ready` earlier than three clocks after `en_pa`, or later when `en` stayed high
- `ready` high with the model's output more than 1 dB from its settled output
- an edge of the gated clock after `en` and every output have been low for 25 ns, or a gated pulse or gap shorter than 5 ns
- a sequence that ends in the wrong state

The reset test holds `rst_n` low with `en` and the stopped clock at 0, 1 and x, and counts the outputs that are x or z just after the release and a clock later.

The review of the plan is in `doc/design_review.rst`, the design failures met on the way in `doc/failures.md`, and the runs at the crossings of the specification's ranges in `doc/crossings.md`.
