# Block benches at the crossings

Each block's shortest bench runs once at each crossing of the specification's ranges that the sign-off corners leave out. The DAC and offset benches run 3 fixed mismatch seeds (samples 1 to 3, seed n for sample n) in place of the sign-off's 30, and the other benches run once with no mismatch. The core is the extracted layout in `pm` and `bw`, and the other benches hold schematics. The status column is the sign-off's own wording, which calls every row of this configuration "on the schematic", also where the bench simulates the extracted core.

Made by `make crossings` on 2026-12-25 19:33 UTC with signoff 1.6c, ngspice-45.

| corner | process, supply, temperature, passives |
| --- | --- |
| ss_hot_low_vdd | ss, 1.62 V, 85 C, high R and C |
| ff_hot_low_vdd | ff, 1.62 V, 85 C, low R and C |
| ss_cold_low_rc | ss, 1.62 V, -40 C, low R and C |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high R and C |
| ff_cold_high_vdd | ff, 1.98 V, -40 C, low R and C |

| bench | block |
| --- | --- |
| `pm` | core |
| `follower` | FTFN |
| `ota_gm` | OTA |
| `dac` | tail and tone DACs |
| `offset` | phase detector |
| `startup` | bias |
| `bw` | whole filter |

Commands:

    signoff sim records/records.toml pm follower ota_gm startup bw --corner ss_hot_low_vdd -j 2 --out build/records/crossings/ss_hot_low_vdd_nominal --samples 0
    signoff sim records/records.toml dac offset --corner ss_hot_low_vdd -j 2 --out build/records/crossings/ss_hot_low_vdd_seeds --samples 3
    signoff sim records/records.toml pm follower ota_gm startup bw --corner ff_hot_low_vdd -j 2 --out build/records/crossings/ff_hot_low_vdd_nominal --samples 0
    signoff sim records/records.toml dac offset --corner ff_hot_low_vdd -j 2 --out build/records/crossings/ff_hot_low_vdd_seeds --samples 3
    signoff sim records/records.toml pm follower ota_gm startup bw --corner ss_cold_low_rc -j 2 --out build/records/crossings/ss_cold_low_rc_nominal --samples 0
    signoff sim records/records.toml dac offset --corner ss_cold_low_rc -j 2 --out build/records/crossings/ss_cold_low_rc_seeds --samples 3
    signoff sim records/records.toml pm follower ota_gm startup bw --corner ff_hot_high_rc -j 2 --out build/records/crossings/ff_hot_high_rc_nominal --samples 0
    signoff sim records/records.toml dac offset --corner ff_hot_high_rc -j 2 --out build/records/crossings/ff_hot_high_rc_seeds --samples 3
    signoff sim records/records.toml pm follower ota_gm startup bw --corner ff_cold_high_vdd -j 2 --out build/records/crossings/ff_cold_high_vdd_nominal --samples 0
    signoff sim records/records.toml dac offset --corner ff_cold_high_vdd -j 2 --out build/records/crossings/ff_cold_high_vdd_seeds --samples 3

## Rows

| corner | row | limit | worst | unit | status |
| --- | --- | --- | --- | --- | --- |
| ss_hot_low_vdd | power-up with reset held: Z, X, VREF and the phase-detector reference within 2 mV | at most 20 | 15.25 | us | met on the schematic |
| ss_hot_low_vdd | uncalibrated -3 dB bandwidth of Vz/Iin | at least 380, at most 660 | 397.7 | kHz | met on the schematic |
| ss_hot_low_vdd | phase margin of the Y-to-X follower with its load | at least 55 | 83.492 | deg | met on the schematic |
| ss_hot_low_vdd | phase margin of the W input's regulation loop, with the mixer stand-in and the tone DAC on W | at least 55 | 75.811 | deg | met on the schematic |
| ss_hot_low_vdd | lowest OTA source node at Z's trough (VREF - 0.22 V), codes 0, 19 and 63 | at least 0.15 | 0.12149 | V | missed on the schematic |
| ss_hot_low_vdd | Y-to-X follower: gain of the 1 MHz fundamental at 0.58 V peak around VDD/2 against its small-signal gain | at least -0.2, at most 0.2 | -0.16771 | % | met on the schematic |
| ss_hot_low_vdd | uncalibrated bandwidth at codes 0 and 63 against the reset code, the worse end with its sign | at least -5, at most 5 | -2.279 | % | met on the schematic |
| ss_hot_low_vdd | uncalibrated -3 dB bandwidth of Vz/Iin at both ends of the supply and temperature ranges, with the process and passives of each outer corner | at least 380, at most 660 | 397.7 | kHz | met on the schematic |
| ss_hot_low_vdd | OTA gm per tail unit at codes 0 and 63 against the reset code, the worse end with its sign | at least -3, at most 3 | -1.3899 | % | met on the schematic |
| ss_hot_low_vdd | phase-detector comparator offset, sigma over fixed-seed mismatch samples | at most 2 | 1.0394 | mV | met on the schematic |
| ss_hot_low_vdd | OTA tail DAC: smallest code-to-code step, every mismatch sample | at least 0 | 0.87058 | LSB | met on the schematic |
| ss_hot_low_vdd | tone DAC: smallest level-to-level step, every mismatch sample | at least 0 | 0.92492 | LSB | met on the schematic |
| ff_hot_low_vdd | power-up with reset held: Z, X, VREF and the phase-detector reference within 2 mV | at most 20 | 10.73 | us | met on the schematic |
| ff_hot_low_vdd | uncalibrated -3 dB bandwidth of Vz/Iin | at least 380, at most 660 | 549.15 | kHz | met on the schematic |
| ff_hot_low_vdd | phase margin of the Y-to-X follower with its load | at least 55 | 73.476 | deg | met on the schematic |
| ff_hot_low_vdd | phase margin of the W input's regulation loop, with the mixer stand-in and the tone DAC on W | at least 55 | 72.802 | deg | met on the schematic |
| ff_hot_low_vdd | lowest OTA source node at Z's trough (VREF - 0.22 V), codes 0, 19 and 63 | at least 0.15 | 0.1796 | V | met on the schematic |
| ff_hot_low_vdd | Y-to-X follower: gain of the 1 MHz fundamental at 0.58 V peak around VDD/2 against its small-signal gain | at least -0.2, at most 0.2 | -0.017186 | % | met on the schematic |
| ff_hot_low_vdd | uncalibrated bandwidth at codes 0 and 63 against the reset code, the worse end with its sign | at least -5, at most 5 | -3.117 | % | met on the schematic |
| ff_hot_low_vdd | uncalibrated -3 dB bandwidth of Vz/Iin at both ends of the supply and temperature ranges, with the process and passives of each outer corner | at least 380, at most 660 | 631.16 | kHz | met on the schematic |
| ff_hot_low_vdd | OTA gm per tail unit at codes 0 and 63 against the reset code, the worse end with its sign | at least -3, at most 3 | -1.1275 | % | met on the schematic |
| ff_hot_low_vdd | phase-detector comparator offset, sigma over fixed-seed mismatch samples | at most 2 | 1.0327 | mV | met on the schematic |
| ff_hot_low_vdd | OTA tail DAC: smallest code-to-code step, every mismatch sample | at least 0 | 0.86702 | LSB | met on the schematic |
| ff_hot_low_vdd | tone DAC: smallest level-to-level step, every mismatch sample | at least 0 | 0.9246 | LSB | met on the schematic |
| ss_cold_low_rc | power-up with reset held: Z, X, VREF and the phase-detector reference within 2 mV | at most 20 | 8.958 | us | met on the schematic |
| ss_cold_low_rc | uncalibrated -3 dB bandwidth of Vz/Iin | at least 380, at most 660 | 605.44 | kHz | met on the schematic |
| ss_cold_low_rc | phase margin of the Y-to-X follower with its load | at least 55 | 75.456 | deg | met on the schematic |
| ss_cold_low_rc | phase margin of the W input's regulation loop, with the mixer stand-in and the tone DAC on W | at least 55 | 78.776 | deg | met on the schematic |
| ss_cold_low_rc | lowest OTA source node at Z's trough (VREF - 0.22 V), codes 0, 19 and 63 | at least 0.15 | 0.084451 | V | missed on the schematic |
| ss_cold_low_rc | Y-to-X follower: gain of the 1 MHz fundamental at 0.58 V peak around VDD/2 against its small-signal gain | at least -0.2, at most 0.2 | 0.11866 | % | met on the schematic |
| ss_cold_low_rc | uncalibrated bandwidth at codes 0 and 63 against the reset code, the worse end with its sign | at least -5, at most 5 | -4.299 | % | met on the schematic |
| ss_cold_low_rc | uncalibrated -3 dB bandwidth of Vz/Iin at both ends of the supply and temperature ranges, with the process and passives of each outer corner | at least 380, at most 660 | 635.55 | kHz | met on the schematic |
| ss_cold_low_rc | OTA gm per tail unit at codes 0 and 63 against the reset code, the worse end with its sign | at least -3, at most 3 | -0.8437 | % | met on the schematic |
| ss_cold_low_rc | phase-detector comparator offset, sigma over fixed-seed mismatch samples | at most 2 | 0.91484 | mV | met on the schematic |
| ss_cold_low_rc | OTA tail DAC: smallest code-to-code step, every mismatch sample | at least 0 | 0.8172 | LSB | met on the schematic |
| ss_cold_low_rc | tone DAC: smallest level-to-level step, every mismatch sample | at least 0 | 0.89516 | LSB | met on the schematic |
| ff_hot_high_rc | power-up with reset held: Z, X, VREF and the phase-detector reference within 2 mV | at most 20 | 16 | us | met on the schematic |
| ff_hot_high_rc | uncalibrated -3 dB bandwidth of Vz/Iin | at least 380, at most 660 | 400.04 | kHz | met on the schematic |
| ff_hot_high_rc | phase margin of the Y-to-X follower with its load | at least 55 | 81.244 | deg | met on the schematic |
| ff_hot_high_rc | phase margin of the W input's regulation loop, with the mixer stand-in and the tone DAC on W | at least 55 | 74.215 | deg | met on the schematic |
| ff_hot_high_rc | lowest OTA source node at Z's trough (VREF - 0.22 V), codes 0, 19 and 63 | at least 0.15 | 0.28548 | V | met on the schematic |
| ff_hot_high_rc | Y-to-X follower: gain of the 1 MHz fundamental at 0.58 V peak around VDD/2 against its small-signal gain | at least -0.2, at most 0.2 | -0.030979 | % | met on the schematic |
| ff_hot_high_rc | uncalibrated bandwidth at codes 0 and 63 against the reset code, the worse end with its sign | at least -5, at most 5 | -2.606 | % | met on the schematic |
| ff_hot_high_rc | uncalibrated -3 dB bandwidth of Vz/Iin at both ends of the supply and temperature ranges, with the process and passives of each outer corner | at least 380, at most 660 | 393.43 | kHz | met on the schematic |
| ff_hot_high_rc | OTA gm per tail unit at codes 0 and 63 against the reset code, the worse end with its sign | at least -3, at most 3 | -1.173 | % | met on the schematic |
| ff_hot_high_rc | phase-detector comparator offset, sigma over fixed-seed mismatch samples | at most 2 | 1.1108 | mV | met on the schematic |
| ff_hot_high_rc | OTA tail DAC: smallest code-to-code step, every mismatch sample | at least 0 | 0.86754 | LSB | met on the schematic |
| ff_hot_high_rc | tone DAC: smallest level-to-level step, every mismatch sample | at least 0 | 0.92478 | LSB | met on the schematic |
| ff_cold_high_vdd | power-up with reset held: Z, X, VREF and the phase-detector reference within 2 mV | at most 20 | 10.81 | us | met on the schematic |
| ff_cold_high_vdd | uncalibrated -3 dB bandwidth of Vz/Iin | at least 380, at most 660 | 631.16 | kHz | met on the schematic |
| ff_cold_high_vdd | phase margin of the Y-to-X follower with its load | at least 55 | 72.384 | deg | met on the schematic |
| ff_cold_high_vdd | phase margin of the W input's regulation loop, with the mixer stand-in and the tone DAC on W | at least 55 | 70.518 | deg | met on the schematic |
| ff_cold_high_vdd | lowest OTA source node at Z's trough (VREF - 0.22 V), codes 0, 19 and 63 | at least 0.15 | 0.25407 | V | met on the schematic |
| ff_cold_high_vdd | Y-to-X follower: gain of the 1 MHz fundamental at 0.58 V peak around VDD/2 against its small-signal gain | at least -0.2, at most 0.2 | -0.023603 | % | met on the schematic |
| ff_cold_high_vdd | uncalibrated bandwidth at codes 0 and 63 against the reset code, the worse end with its sign | at least -5, at most 5 | -2.721 | % | met on the schematic |
| ff_cold_high_vdd | uncalibrated -3 dB bandwidth of Vz/Iin at both ends of the supply and temperature ranges, with the process and passives of each outer corner | at least 380, at most 660 | 631.16 | kHz | met on the schematic |
| ff_cold_high_vdd | OTA gm per tail unit at codes 0 and 63 against the reset code, the worse end with its sign | at least -3, at most 3 | -0.6233 | % | met on the schematic |
| ff_cold_high_vdd | phase-detector comparator offset, sigma over fixed-seed mismatch samples | at most 2 | 1.6513 | mV | met on the schematic |
| ff_cold_high_vdd | OTA tail DAC: smallest code-to-code step, every mismatch sample | at least 0 | 0.81501 | LSB | met on the schematic |
| ff_cold_high_vdd | tone DAC: smallest level-to-level step, every mismatch sample | at least 0 | 0.89514 | LSB | met on the schematic |

## Missed

- ss_hot_low_vdd: lowest OTA source node at Z's trough (VREF - 0.22 V), codes 0, 19 and 63 is 0.12149 V against at least 0.15 (missed on the schematic).
- ss_cold_low_rc: lowest OTA source node at Z's trough (VREF - 0.22 V), codes 0, 19 and 63 is 0.084451 V against at least 0.15 (missed on the schematic).

## Failures

None.
