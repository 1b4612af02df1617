# f0 against temperature after one cold calibration

The whole circuit calibrates once at -40 C (typical process, 1.8 V, corner `tt_cold`), with the extracted core and the logic in Icarus. The held code and half unit are then fixed and f0 is taken from an .ac of the whole circuit at each temperature (corner `tt` with its temperature swept). f0 at the reset code is swept beside it for comparison. Every figure comes from the extracted core with the other blocks as schematics.

Made by `make temperature` on 2026-12-25 19:33 UTC with signoff 1.6c, ngspice-45.

Commands:

    signoff sim records/records.toml cal --corner tt_cold -j 1 --out build/records/temperature/cal
    signoff sim records/records.toml held --corner tt -j 2 --out build/records/temperature/held --at temp=-40,-15,10,35,60,85 --at code=19 --at half=1
    signoff sim records/records.toml held --corner tt -j 2 --out build/records/temperature/reset --at temp=-40,-15,10,35,60,85 --at code=19 --at half=0

## Calibration

| figure | value |
| --- | --- |
| held code | 19 |
| half unit | 1 |
| f0 after calibration | 1015.45 kHz (+1.55 %) |
| f0 at the reset code before calibration | +0.98 % |
| calibration time after release | 44.1 us |

## f0 at the held code

| temperature (C) | f0 (kHz) | error (%) | bandwidth (kHz) | reset code f0 (kHz) | within 3 % |
| --- | --- | --- | --- | --- | --- |
| -40 | 1015.45 | +1.55 | 522.0 | 1009.78 | met |
| -15 | 1002.35 | +0.24 | 512.9 | 996.75 | met |
| 10 | 987.71 | -1.23 | 503.0 | 982.19 | met |
| 35 | 971.87 | -2.81 | 492.6 | 966.43 | met |
| 60 | 954.95 | -4.51 | 481.8 | 949.60 | missed |
| 85 | 936.86 | -6.31 | 470.2 | 931.60 | missed |

f0 leaves the specification's 3 % at 60 C (-4.51 %), 85 C (-6.31 %). The specification asks for 3 % after calibration at each corner, and this record holds a single cold calibration over the whole range.

## Failures

None.
