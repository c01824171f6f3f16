# Crossings

The five locked corners hold process, supply and temperature together. These runs take each block's shortest bench once, outside CI, at the crossings of the specification's ranges that the corners do not hold. The corners are defined in `doc/crossings.toml`, which includes `signoff/pamquad.toml`, and the runs were made on commit cd48858 with dbl80 extracted from its layout:

```
signoff sim doc/crossings.toml chain --corner CASES --samples 0 --at fin=19.625e9
signoff sim doc/crossings.toml wake --corner CASES
signoff sim doc/crossings.toml stab --corner CASES
signoff sim doc/crossings.toml pa_cm --corner CASES
```

The chain run carries inbuf, dbl40, dbl80 and the PA at 78.5 GHz, the wake run the bank and every stage's generators, and stab and pa_cm the PA stage. The stage-current figure uses the reference cell's own factor at each crossing, as the table in `benches/figures.py` gives it.

| Case | Process | Passives, HBT | vdd | vdd25 | Temperature |
|---|---|---|---|---|---|
| `fast_hot_low` | ff | bcs | 1.425 V | 2.375 V | 125 C |
| `split_low_high_cold` | tt | typical | 1.425 V | 2.625 V | -40 C |
| `split_low_high_hot` | tt | typical | 1.425 V | 2.625 V | 125 C |
| `split_high_low_cold` | tt | typical | 1.575 V | 2.375 V | -40 C |
| `split_high_low_hot` | tt | typical | 1.575 V | 2.375 V | 125 C |
| `sf` | sf | typical | 1.5 V | 2.5 V | 27 C |
| `fs` | fs | typical | 1.5 V | 2.5 V | 27 C |
| `wcs_passives_ff` | ff | res and cap wcs, HBT bcs | 1.5 V | 2.5 V | 27 C |
| `bcs_passives_ss` | ss | res and cap bcs, HBT wcs | 1.5 V | 2.5 V | 27 C |

## Figures

| Case | pout (dBm) | spur (dBc) | peak VCE (V) | pdc (mW) | settle (%) | stage current (%) | MOS peak (V) | K min | B1 min | CM ring |
|---|---|---|---|---|---|---|---|---|---|---|
| `fast_hot_low` | +2.76 | -63.8 | 1.339 | 77.9 | 3e-6 | 5.8 | 1.473 | 13.0 | 0.0166 | 0.0080 |
| `split_low_high_cold` | +1.39 | -62.5 | 1.378 | 60.7 | 5e-6 | 2.8 | 1.491 | 11.3 | 0.0143 | 0.0069 |
| `split_low_high_hot` | +3.00 | -64.5 | 1.371 | 86.1 | 1e-5 | 2.1 | 1.476 | 15.7 | 0.0143 | 0.0107 |
| `split_high_low_cold` | +1.49 | -62.2 | 1.393 | 62.0 | 4e-6 | 6.9 | 1.648 | 11.4 | 0.0143 | 0.0069 |
| `split_high_low_hot` | +2.88 | -63.9 | 1.389 | 88.3 | 4e-6 | 6.6 | 1.627 | 16.2 | 0.0143 | 0.0117 |
| `sf` | +2.40 | -63.9 | 1.382 | 71.7 | 4e-6 | 4.0 | 1.566 | 13.3 | 0.0143 | 0.0084 |
| `fs` | +2.42 | -64.1 | 1.391 | 71.9 | 4e-6 | 4.2 | 1.567 | 13.3 | 0.0143 | 0.0085 |
| `wcs_passives_ff` | +4.33 | -60.2 | 1.521 | 83.3 | 5e-6 | 4.0 | 1.564 | 13.3 | 0.0125 | 0.0061 |
| `bcs_passives_ss` | -1.37 | -63.7 | 1.244 | 58.5 | 5e-6 | 6.0 | 1.567 | 13.9 | 0.0167 | 0.0112 |

Every binding row holds at every crossing: output power at least -1.37 dBm, spurs at most -60.2 dBc, peak VCE at most 1.521 V, K at least 11.3 and B1 positive, settle within 5%. The MOS stress row holds, with 1.648 V at high vdd and low vdd25 at -40 C as its closest case. The stage-current row misses at the crossings as it does at the corners (2.1 to 6.9%), for the reasons listed in `signoff/pending`, so no new row is added. The pdown bench was not run at the crossings; its row is set at 125 C and the fast corners hold its worst case.

We note that `wcs_passives_ff` gives the highest VCE of all runs, 1.521 V, 0.03 V under the limit, because fast HBTs meet transformers tuned low by the larger MIMs. It stays a crossing and is not made a row, since it is met.
