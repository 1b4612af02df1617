# f0 against temperature after one cold calibration

The whole circuit calibrates once at -40 C (typical process, 1.8 V, corner `tt_cold`), with the extracted core and the logic in Icarus. The held code and half unit are then fixed and f0 is taken from an .ac of the whole circuit at each temperature (corner `tt` with its temperature swept). f0 at the reset code is swept beside it for comparison. Every figure comes from the extracted core with the other blocks as schematics.

Made by `make temperature` on 2026-12-25 04:43 UTC with signoff 1.6c, ngspice-45.

The calibration was not simulated again in this run. Its figures and waveform are read from the earlier run of the same command in `build/records/temperature/cal`, whose `signoff sim` exited with 1 because a row was missed at this corner (noise, which this record does not use).

Commands:

    signoff sim records/records.toml cal --corner tt_cold -j 1 --out /work/main/build/records/temperature/cal   (earlier run, read again)
    signoff sim records/records.toml held --corner tt -j 3 --out build/records/temperature/held --at temp=-40,-15,10,35,60,85 --at code=16 --at half=1
    signoff sim records/records.toml held --corner tt -j 3 --out build/records/temperature/reset --at temp=-40,-15,10,35,60,85 --at code=19 --at half=0

## Calibration

| figure | value |
| --- | --- |
| held code | 16 |
| half unit | 1 |
| f0 after calibration | 1009.54 kHz (+0.95 %) |
| f0 at the reset code before calibration | +3.97 % |
| calibration time after release | 44.1 us |

## f0 at the held code

| temperature (C) | f0 (kHz) | error (%) | bandwidth (kHz) | reset code f0 (kHz) | within 3 % |
| --- | --- | --- | --- | --- | --- |
| -40 | 1009.54 | +0.95 | 548.1 | 1039.69 | met |
| -15 | 996.52 | -0.35 | 538.8 | 1026.28 | met |
| 10 | 981.96 | -1.80 | 528.5 | 1011.29 | met |
| 35 | 966.20 | -3.38 | 517.8 | 995.06 | missed |
| 60 | 949.36 | -5.06 | 506.5 | 977.73 | missed |
| 85 | 931.31 | -6.87 | 494.4 | 959.16 | missed |

f0 leaves the specification's 3 % at 35 C (-3.38 %), 60 C (-5.06 %), 85 C (-6.87 %). The specification asks for 3 % after calibration at each corner, and this record holds a single cold calibration over the whole range.

## Failures

None.
