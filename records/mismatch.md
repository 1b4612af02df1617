# Calibrated f0 over 200 mismatch seeds

This record runs the Python model on transistor draws. Each seed's comparator offset comes from `benches/offset.sp`, and its tail DAC currents and OTA segment gm from `records/draws.sp` (the tail DAC into its OTA at code 0, each bit alone and the half unit alone), both simulated on the schematic by `signoff sim` with that seed. The model's corner comes from its own block benches (`benches/model.py`) at tt and fast_hot, with the extracted core. Each seed adds its own spread to that corner: its offset less the mean offset of all seeds, and each segment's gm against the mean of all seeds, as a weight in tail units. The model's search then gives a held code and a calibrated f0. The calibration transient itself is not run per seed.

Made by `make mismatch` on 2026-12-25 04:48 UTC with signoff 1.6c, ngspice-45.

Commands:

    signoff sim records/records.toml offset draws --corner tt -j 2 --out /work/main/build/records/mismatch/tt --samples 200   (earlier collection, read again)
    signoff sim records/records.toml offset draws --corner fast_hot -j 2 --out /work/main/build/records/mismatch/fast_hot --samples 200   (earlier collection, read again)
    signoff sim records/records.toml mismatch_model --corner tt,fast_hot -j 2 --out build/records/mismatch/model

The draws were read from `records/mismatch_draws.csv` of an earlier collection, not simulated again.

Seeds with draws (sample n runs with seed n):

| corner | seeds |
| --- | --- |
| tt | 200 |
| fast_hot | 200 |

The model without mismatch:

| corner | held code | f0 error (%) |
| --- | --- | --- |
| tt | 19 | +0.61 |
| fast_hot | 6 | +1.37 |

## Results

| corner | seeds | worst f0 error | outside 3 % | outside 1.5 % (stretch) | held codes |
| --- | --- | --- | --- | --- | --- |
| tt | 200 | +1.48 % (seed 12) | 0 | 0 | 15 to 22 |
| fast_hot | 200 | +2.01 % (seed 120) | 0 | 38 | 3 to 7 |

Seeds outside 1.5 %, worst first:

| corner | seed | held code | half | f0 (kHz) | error (%) | beyond 3 % |
| --- | --- | --- | --- | --- | --- | --- |
| fast_hot | 120 | 6 | 1 | 1020.09 | +2.009 | no |
| fast_hot | 71 | 7 | 1 | 1020.07 | +2.007 | no |
| fast_hot | 179 | 6 | 1 | 1018.67 | +1.867 | no |
| fast_hot | 85 | 6 | 1 | 1018.56 | +1.856 | no |
| fast_hot | 191 | 5 | 1 | 1018.49 | +1.849 | no |
| fast_hot | 127 | 6 | 1 | 1017.89 | +1.789 | no |
| fast_hot | 156 | 6 | 1 | 1017.75 | +1.775 | no |
| fast_hot | 152 | 6 | 1 | 1017.73 | +1.773 | no |
| fast_hot | 146 | 6 | 1 | 1017.42 | +1.742 | no |
| fast_hot | 19 | 6 | 1 | 1017.38 | +1.738 | no |
| fast_hot | 110 | 6 | 1 | 1017.37 | +1.738 | no |
| fast_hot | 88 | 6 | 1 | 1017.32 | +1.732 | no |
| fast_hot | 30 | 6 | 1 | 1017.01 | +1.701 | no |
| fast_hot | 94 | 5 | 1 | 1016.88 | +1.688 | no |
| fast_hot | 101 | 6 | 1 | 1016.86 | +1.686 | no |
| fast_hot | 131 | 6 | 1 | 1016.81 | +1.681 | no |
| fast_hot | 155 | 5 | 1 | 1016.76 | +1.676 | no |
| fast_hot | 13 | 6 | 1 | 1016.74 | +1.674 | no |
| fast_hot | 196 | 6 | 1 | 1016.72 | +1.672 | no |
| fast_hot | 6 | 6 | 1 | 1016.68 | +1.668 | no |
| fast_hot | 82 | 6 | 1 | 1016.63 | +1.663 | no |
| fast_hot | 72 | 7 | 1 | 1016.57 | +1.657 | no |
| fast_hot | 27 | 7 | 1 | 1016.49 | +1.649 | no |
| fast_hot | 200 | 6 | 1 | 1016.11 | +1.611 | no |
| fast_hot | 102 | 5 | 1 | 1016.02 | +1.602 | no |
| fast_hot | 108 | 6 | 1 | 1016.01 | +1.601 | no |
| fast_hot | 53 | 6 | 1 | 1016.00 | +1.600 | no |
| fast_hot | 180 | 6 | 1 | 1015.94 | +1.594 | no |
| fast_hot | 121 | 7 | 1 | 1015.87 | +1.587 | no |
| fast_hot | 22 | 6 | 1 | 1015.86 | +1.586 | no |
| fast_hot | 126 | 6 | 1 | 1015.77 | +1.577 | no |
| fast_hot | 65 | 7 | 1 | 1015.76 | +1.576 | no |
| fast_hot | 38 | 5 | 1 | 1015.71 | +1.571 | no |
| fast_hot | 163 | 5 | 1 | 1015.56 | +1.556 | no |
| fast_hot | 111 | 6 | 1 | 1015.40 | +1.540 | no |
| fast_hot | 165 | 6 | 1 | 1015.40 | +1.540 | no |
| fast_hot | 57 | 5 | 1 | 1015.25 | +1.525 | no |
| fast_hot | 171 | 5 | 1 | 1015.16 | +1.516 | no |

Each seed's code and f0 are in `records/mismatch.csv`.

## Failures

None.
