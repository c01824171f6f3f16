# Crossings

The five locked corners hold process, supply and temperature together. The crossings of the specification's ranges that the corners do not hold are defined in `doc/crossings.toml`, which includes `signoff/pamquad.toml`, and `make crossings` runs each block's shortest bench at every one of them, outside CI, with dbl80 extracted from its layout:

```
signoff sim doc/crossings.toml chain --corner CASES --samples 0 --at fin=19.625e9 --at iref=100e-6
signoff sim doc/crossings.toml wake --corner CASES --samples 0
signoff sim doc/crossings.toml powerup --corner CASES
signoff sim doc/crossings.toml stab --corner CASES
signoff sim doc/crossings.toml pa_cm --corner CASES
```

The chain run carries inbuf, dbl40, dbl80 and the PA at 78.5 GHz, the wake and powerup runs the bank, every stage's generators and the sequencer, and stab and pa_cm the PA stage. The stage-current figure uses the bank's own factor at each crossing, as the table in `benches/figures.py` gives it.

| Case | Process | Passives, HBT | vdd | vdd25 | vdd12 | Temperature |
|---|---|---|---|---|---|---|
| `fast_hot_low` | ff | bcs | 1.425 V | 2.375 V | 1.08 V | 125 C |
| `split_low_high_cold` | tt | typical | 1.425 V | 2.625 V | 1.2 V | -40 C |
| `split_low_high_hot` | tt | typical | 1.425 V | 2.625 V | 1.2 V | 125 C |
| `split_high_low_cold` | tt | typical | 1.575 V | 2.375 V | 1.2 V | -40 C |
| `split_high_low_hot` | tt | typical | 1.575 V | 2.375 V | 1.2 V | 125 C |
| `sf` | sf | typical | 1.5 V | 2.5 V | 1.2 V | 27 C |
| `fs` | fs | typical | 1.5 V | 2.5 V | 1.2 V | 27 C |
| `wcs_passives_ff` | ff | res and cap wcs, HBT bcs | 1.5 V | 2.5 V | 1.2 V | 27 C |
| `bcs_passives_ss` | ss | res and cap bcs, HBT wcs | 1.5 V | 2.5 V | 1.2 V | 27 C |

## Figures

From `make crossings` at commit 500e8bd, whose circuits are those of the clean-clone run in the README, except the last three columns, which come from the `stab` and `pa_cm` lines of `make crossings` at commit 16d18c8, with the PA biased by the bank's PA branch.

| Case | pout (dBm) | spur (dBc) | peak VCE (V) | pdc (mW) | settle (%) | stage current (%) | MOS peak, wake / power-up (V) | idd_no12 (uA) | K min | B1 min | CM ring |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `fast_hot_low` | +4.27 | -64.1 | 1.428 | 96.1 | 0.03 | 4.0 | 1.436 / 1.433 | 13.58 | 12.6 | 0.0167 | 0.0029 |
| `split_low_high_cold` | +1.43 | -61.8 | 1.388 | 63.9 | 0.32 | 2.6 | 1.444 / 1.438 | 1.43 | 11.4 | 0.0143 | 0.0024 |
| `split_low_high_hot` | +3.44 | -63.9 | 1.425 | 96.0 | 0.14 | 4.6 | 1.438 / 1.436 | 4.95 | 14.7 | 0.0143 | 0.0042 |
| `split_high_low_cold` | +1.69 | -61.4 | 1.406 | 66.2 | 0.06 | 3.5 | 1.593 / 1.587 | 1.44 | 11.5 | 0.0143 | 0.0023 |
| `split_high_low_hot` | +3.53 | -62.2 | 1.446 | 99.0 | 0.05 | 2.7 | 1.588 / 1.585 | 5.19 | 15.1 | 0.0143 | 0.0040 |
| `sf` | +2.89 | -62.9 | 1.427 | 78.9 | 0.06 | 0.4 | 1.516 / 1.513 | 1.56 | 12.9 | 0.0143 | 0.0028 |
| `fs` | +2.95 | -63.1 | 1.437 | 79.4 | 0.19 | 0.6 | 1.518 / 1.511 | 1.61 | 12.9 | 0.0143 | 0.0030 |
| `wcs_passives_ff` | +3.39 | -59.3 | 1.491 | 78.8 | 0.02 | 1.7 | 1.515 / 1.508 | 1.87 | 13.0 | 0.0125 | 0.0020 |
| `bcs_passives_ss` | +1.59 | -64.2 | 1.381 | 79.5 | 0.57 | 1.8 | 1.521 / 1.516 | 1.47 | 13.3 | 0.0167 | 0.0038 |

Every run converged, including the chain at `split_low_high_hot`, whose operating point failed with KLU at commit 7954cfe before the node shunts, and the wake run there, which failed with its rails held up (`doc/failures.md`). Every binding row holds at every crossing: output power at least +1.43 dBm, spurs at most -59.3 dBc, peak VCE at most 1.491 V, K at least 11.4 and B1 positive, settle within 0.6%, and at most 13.6 uA with the logic rail absent or present. The lv MOS keep 57 mV under 1.65 V at worst, at high vdd and low vdd25 at -40 C.

Three rows that the command judges at every case read over their limits there. Only the first applies at the crossings, and it is open already:

- `stage_current` reads 2.6 to 4.6% at the supply and temperature crossings, as it misses at the corners, for the reasons listed in `signoff/pending`, where the crossing figure is added.
- `pdc` reads up to 99.0 mW at the hot crossings. The specification sets active power at typical, where it is 79 mW, and the hot corners draw more still (109 mW at fast_hot).
- `pout_wide` is a stretch row at typical across 72 to 86 GHz, and the crossings run 78.5 GHz alone.

`wcs_passives_ff` still gives the highest VCE of all runs, 1.491 V, because fast HBTs meet transformers tuned low by the larger MIMs. It stays a crossing and is not made a row, since it is met with 59 mV to spare. The pdown bench is not run at the crossings. Its row is set at 125 C, where the fast corners hold its worst case, and the last window of the powerup run, the same idle state, reads 13.6 uA at `fast_hot_low`, under the fast corners' figure.
