# Calibrated f0 over 200 mismatch seeds

This record runs the Python model on transistor draws. Each seed's comparator offset comes from `benches/offset.sp`, and its tail DAC currents and OTA segment gm from `records/draws.sp` (the tail DAC into its OTA at code 0, each bit alone and the half unit alone), both simulated on the schematic by `signoff sim` with that seed. The model's corner comes from its own block benches (`benches/model.py`) at tt and fast_hot, with the extracted core. Each seed adds its own spread to that corner: its offset less the mean offset of all seeds, and each segment's gm against the mean of all seeds, as a weight in tail units. The model's search then gives a held code and a calibrated f0. The calibration transient itself is not run per seed.

Made by `make mismatch` on 2026-12-25 19:45 UTC with signoff 1.6c, ngspice-45.

Commands:

    signoff sim records/records.toml offset draws --corner tt -j 2 --out build/records/mismatch/tt --samples 200
    signoff sim records/records.toml offset draws --corner fast_hot -j 2 --out build/records/mismatch/fast_hot --samples 200
    signoff sim records/records.toml mismatch_model --corner tt,fast_hot -j 2 --out build/records/mismatch/model

Seeds with draws (sample n runs with seed n):

| corner | seeds |
| --- | --- |
| tt | 200 |
| fast_hot | 200 |

The model without mismatch:

| corner | held code | f0 error (%) |
| --- | --- | --- |
| tt | 22 | +0.96 |
| fast_hot | 8 | +1.71 |

## Results

| corner | seeds | worst f0 error | outside 3 % | outside 1.5 % (stretch) | held codes |
| --- | --- | --- | --- | --- | --- |
| tt | 200 | +1.57 % (seed 35) | 0 | 3 | 18 to 25 |
| fast_hot | 200 | +1.92 % (seed 196) | 0 | 23 | 5 to 9 |

Seeds outside 1.5 %, worst first:

| corner | seed | held code | half | f0 (kHz) | error (%) | beyond 3 % |
| --- | --- | --- | --- | --- | --- | --- |
| fast_hot | 196 | 8 | 1 | 1019.16 | +1.916 | no |
| fast_hot | 63 | 7 | 1 | 1017.63 | +1.763 | no |
| fast_hot | 79 | 8 | 1 | 1017.35 | +1.735 | no |
| fast_hot | 125 | 8 | 1 | 1017.34 | +1.734 | no |
| fast_hot | 20 | 8 | 1 | 1016.95 | +1.695 | no |
| fast_hot | 166 | 9 | 1 | 1016.88 | +1.688 | no |
| fast_hot | 148 | 8 | 1 | 1016.64 | +1.664 | no |
| fast_hot | 158 | 8 | 1 | 1016.63 | +1.663 | no |
| fast_hot | 113 | 9 | 1 | 1016.59 | +1.659 | no |
| fast_hot | 1 | 8 | 1 | 1016.40 | +1.640 | no |
| fast_hot | 176 | 9 | 1 | 1016.34 | +1.634 | no |
| fast_hot | 153 | 8 | 1 | 1016.29 | +1.629 | no |
| fast_hot | 162 | 9 | 1 | 1016.27 | +1.627 | no |
| fast_hot | 98 | 8 | 1 | 1016.26 | +1.626 | no |
| fast_hot | 54 | 8 | 1 | 1016.19 | +1.619 | no |
| fast_hot | 157 | 7 | 1 | 1015.93 | +1.593 | no |
| tt | 35 | 22 | 1 | 1015.69 | +1.569 | no |
| tt | 94 | 21 | 1 | 1015.60 | +1.560 | no |
| fast_hot | 59 | 9 | 1 | 1015.59 | +1.559 | no |
| fast_hot | 55 | 8 | 1 | 1015.58 | +1.558 | no |
| fast_hot | 130 | 8 | 1 | 1015.39 | +1.539 | no |
| fast_hot | 69 | 7 | 1 | 1015.38 | +1.538 | no |
| fast_hot | 132 | 8 | 1 | 1015.32 | +1.532 | no |
| tt | 175 | 23 | 1 | 1015.16 | +1.516 | no |
| fast_hot | 28 | 8 | 1 | 1015.05 | +1.505 | no |
| fast_hot | 160 | 9 | 1 | 1015.05 | +1.505 | no |

Each seed's code and f0 are in `records/mismatch.csv`.

## Failures

None.
