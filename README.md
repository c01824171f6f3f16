# Pamquad

Pamquad is the times-four LO multiplier of our 76 to 81 GHz FMCW radar sensor chip. It takes a 19 to 20.25 GHz PLL tone at 0 dBm from 100 ohm differential and delivers at least -3 dBm of 76 to 81 GHz mixer drive into 100 ohm differential. It is built in IHP SG13G2 with npn13G2 HBTs, sg13_lv MOS and the kit's passives, and it is gated off between chirp frames.

```
 rf_in ->[AC couple, 100R]-> inbuf ==xfmr20==> dbl40 --xfmr40==> dbl80 --xfmr80==> pa ==xfmr_out==> lo_out
 19-20.25 GHz, 0 dBm          4 mA    20 GHz    5 mA    40 GHz    8 mA    80 GHz  11 mA    80 GHz     100R diff
                               |                 |                 |                |
 iref 100 uA --> bias ------ ib_buf ---------- ib_d40 ---------- ib_d80 --------- ib_pa
                  ^ en_bias en_dbl en_pa <-- pamquad_seq (clk 100 MHz, rst_n, en) --> ready
```

`==` is a differential link and `--` a single-ended one. Every stage current is mirrored from a 100 uA branch of the bias bank by sg13_lv NMOS generators, so no stage sits on a bare base voltage.

## Design

Each doubler is a buffered push-push stage. An emitter-follower pair takes the differential drive from the transformer's secondary and drives the push-push bases through RF MIM capacitors. The push-push bases are fed 0.2 V under the rail through rppd resistors, and the joined emitters sit on an NMOS tail generator with a bypass built from small RF MIM cells that resonate near 2f. The tail fixes the average core current whatever the drive, so the emitter node settles where the pair's mean current equals the tail and the conduction angle follows drive, process and temperature. The node impedance is about Vt/I_tail, so it settles in picoseconds and leaves no slow bias node to wake.

The PA is a differential cascode in current switching. Its common-emitter bases ride on the 1.5 V rail through xfmr80 and its cascode bases on the 2.5 V rail through 5 kOhm, so the two VBEs share the 1.1 V between the rails over temperature. The interstage links are lumped doubly tuned transformers with Q = 15, a coupling factor k = (fH^2 - fL^2) / (fH^2 + fL^2) from the band edges and kit `cap_cmim` tuning capacitors, as in "Design of an 80-GHz frequency-multiplier-by-four with power amplification in BiCMOS process", chapter 1.

The bias bank takes `iref` into an NMOS diode, turns it round in a PMOS mirror and sources four 100 uA branches into each block's diode stack. A generator is the same stack scaled, a device over a footer with both gates on the branch line, so a branch pulled to vss leaves every generator off behind two stacked devices. The sequencer releases `en_bias`, `en_dbl` and `en_pa` one 10 ns clock apart after a two-flop synchroniser and drops them in reverse order.

Two currents differ from the plan, as the plan allows:

- The dbl80 followers carry 2.4 mA each, so dbl80 draws 7.9 mA. The follower emitter node measures 51 fF, not 20 to 25 fF, and at 2.0 mA the push-push bases saw 0.87 of the follower drive.
- The PA tail is 11 mA. At 8 mA, with drive and load tuned, the PA gave only -1.0 to -1.5 dBm at 78.5 GHz in its own drive bench. xfmr_out then presents about 50 ohm a side, not 65 ohm, so the collector swing stays near the 0.33 V of the plan and the cascode's peak VCE is 1.29 V at the slow corner.

## Results

The figures come from `signoff run signoff/pamquad.toml` at the commit that carries this table, on the schematic of every block with estimated wire loads. The run ends SIGNOFF OPEN: the rows that are not met, and the parts not built yet, are listed in `signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Output power at 76, 78.5 and 81 GHz, typical (`pout_typ`) | at least -3 dBm | -1.07 dBm | typical, 76 GHz | met |
| Output power at 76, 78.5 and 81 GHz, every corner (`pout`) | at least -3 dBm | -2.95 dBm | slow, 81 GHz | met on the schematic dbl80 |
| Output power across 72 to 86 GHz, typical (`pout_wide`, stretch) | at least +3 dBm | -1.94 dBm | typical, 72 GHz | missed, gates nothing |
| Spurs at f/4, f/2 and 3f/4, every corner (`spur`) | at most -25 dBc | -77.0 dBc | slow, 81 GHz | met |
| Spurs at 78.5 GHz, 16 mismatch samples (`spur_mismatch`) | at most -20 dBc | -40.1 dBc | typical, sample 14 | met |
| Peak VCE of every HBT, every corner (`vce`) | at most 1.55 V | 1.29 V | slow, 76 GHz | met |
| PA Rollet K, 1 to 200 GHz (`pa_k`) | above 1 | 16.6 | fast | met |
| PA B1, 1 to 200 GHz (`pa_b1`) | above 0 | 0.013 | slow | met |
| PA common-mode ringing after a kick (`pa_cm_ring`, the project's own row) | at most 0.1 | 0.0007 | slow | met |
| Stage current error 100 ns after its enable (`settle`) | at most 5% | under 1e-8 % | slow | met |
| Active power of both rails, 78.5 GHz (`pdc`) | at most 90 mW | 55.7 mW | typical | met |
| Power-down current of every rail at 125 C (`idd_pd`) | at most 20 uA | 2.1 uA | fast | met, without the logic's clock (see open items) |
| Model against transistors (`model_pout`, `model_wake`) | at most 1 dB | | | model not built yet |
| Sequencer bench, reset test and flow (`seq_*`, `flow_*`) | | | | not built yet |

Block figures of the dbl80 bench (`signoff sim signoff/pamquad.toml doubler --corner tt,slow,fast`, 78.5 GHz out, not a row):

| Corner | Follower base (V) | Push-push base (V) | PA base stand-in (V) | 2f current / tail | Stage current (mA) |
|---|---|---|---|---|---|
| typical | 0.243 | 0.218 | 0.121 | 1.00 | 7.93 |
| slow | 0.233 | 0.205 | 0.110 | 0.76 | 7.78 |
| fast | 0.251 | 0.223 | 0.114 | 1.17 | 8.07 |

## Ports

| Port | Direction | Description |
|---|---|---|
| `rf_in_p`, `rf_in_n` | input | PLL tone, AC-coupled on chip, 100 ohm differential termination |
| `lo_out_p`, `lo_out_n` | output | LO drive, transformer secondary, centre tap to vss |
| `iref` | input | 100 uA sourced into the pin by a PMOS source on `vdd_bias`, which must stop in power-down |
| `en_bias`, `en_dbl`, `en_pa` | input | 1.2 V enables from the sequencer |
| `vdd_buf`, `vdd_d40`, `vdd_d80`, `vdd_bias` | supply | 1.5 V +-5%, one a stage |
| `vdd25` | supply | 2.5 V +-5%, PA cascode |
| `vdd12` | supply | 1.2 V, enable inverters and level shifters |
| `vss` | ground | |

The `iref` source must run from `vdd_bias`. With `en_bias` low the bank opens the reference leg, so the source runs into that rail and the pin never stands above it.

## Sequencer

| Signal | Rises | Falls |
|---|---|---|
| `en_bias` | 3 clocks after `en` rises (synchroniser and register) | 1 clock after `en_dbl` falls |
| `en_dbl` | 1 clock after `en_bias` | 1 clock after `en_pa` falls |
| `en_pa` | 1 clock after `en_dbl`, at most 50 ns after `en` | 1 clock after `ready` falls |
| `ready` | 3 clocks after `en_pa` | 1 clock after the synchronised `en` falls |

## Using it

The sign-off command `signoff` is a tool the project needs; it must be on the PATH, with ngspice 45, Icarus Verilog and Python 3. Only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages where they are missing, builds the sequencer for d_cosim and runs the chain at typical at the frequencies of the output rows (72 to 86 GHz) |
| `make test` | the same set-up, the unit tests of the bench figures, then `signoff run signoff/pamquad.toml` |

`.ci/run` installs the Python packages, runs `make test` and prints `signoff/pending`. One chain run at typical takes 1 min 47 s on one thread of this machine (`signoff sim signoff/pamquad.toml chain --corner tt --samples 0 --at fin=19.625e9`), and the whole sign-off run about 7 minutes on 8 cores (45 CPU minutes, 27 of the runs being chain runs). The chain is settled within its 3 ns: a 6 ns run at the slow corner at 81 GHz reads 0.01 dB lower than the 3 ns run. Once dbl80 is drawn, it will get its `layout` key, so the same chain runs will simulate its extracted netlist and fail where that netlist is missing. That adds no run, and the drawn block's own configuration adds its DRC, LVS and extraction.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| `chain` | the whole chain, 0 dBm at `fin`, 3 ns from the operating point, 0.2 ps steps | `pout_dbm`, `spur_dbc`, `vce_peak_v`, `vbc_fwd_v`, `pdc_mw` |
| `stab` | PA between xfmr80 and xfmr_out, S-parameters 1 to 200 GHz | `k_min`, `b1_min` |
| `pa_cm` | PA with a common-mode kick into its bases | `cm_ring_ratio` |
| `wake` | the chain with the sequencer in d_cosim, RF off | `settle_pct`, `vce_peak_v` |
| `pdown` | the chain with every enable low, 300 ns | `idd_ua`, `viref_v`, `vce_peak_v` |
| `doubler` | dbl80 between xfmr40 and xfmr80, PA bases as a stand-in | `vef_base_v`, `vpp_base_v`, `vpa_base_v`, `i2f_ratio`, `idd_ma` |

Each deck writes its waveforms, and `benches/figures.py` turns them into figures. The spectrum is taken over the last 16 whole input periods, so f/4, f/2, 3f/4 and f are bins of one FFT. `vce_peak_v` is taken at the terminals over the whole run, `vbc_fwd_v` from each device's own base-collector voltage, which counts the drop in its collector resistance. `idd_ua` is the mean over the last 100 ns of every rail of the IP, the bias rail carrying the reference source's output device.

The review of the plan is in `doc/design_review.rst`, and the design failures met on the way in `doc/failures.md`.
