# anobiq datasheet

anobiq is a self-calibrating 1 MHz channel band-pass filter for a low-IF receiver in SKY130. The
mixer's output current enters at IN and the filtered voltage leaves at Z. One FTFNTA with R, C1
and C2 gives Vz/Iin = (s/C1) / (s^2 + s/(C1 R) + gm/(C1 C2 R)), so R sets the peak
transimpedance (20 kohm), C1 R the bandwidth, and the OTA's gm moves f0 alone. After reset the
calibration logic (`rtl/cal_sar.sv`) injects a 1 MHz staircase tone at IN, reads the sign of Z at
the tone's zero crossing with a StrongARM comparator, and searches the OTA's 6-bit tail code so
that f0 lands on 1 MHz. It then holds the code, adds a half unit and stops the tone.

## Pins

The pins are the ports of `blocks/anobiq.sp`, in order. The digital inputs come from the
calibration logic.

| pin | direction | function |
| --- | --- | --- |
| IN | analog input | signal current from the mixer, and the tone DAC's output |
| Z | analog output | filter output, about 0.57 VDD at DC |
| IREF | bias input | reference current of 5 uA, drawn from VDD into this pin |
| CLK | digital input | 8 MHz clock, the tone's step clock and the comparator's strobe on its falling edge |
| CMP | digital output | comparator decision, high when Z is above its mean at the strobe (f0 high) |
| D0 to D5 | digital input | OTA tail code, D0 the least significant bit |
| H | digital input | half unit of the tail DAC |
| T0 to T13 | digital input | tone DAC thermometer code |
| TEN | digital input | tone DAC enable, which turns on the 7-unit sink |
| CEN | digital input | comparator enable |
| PRE | digital input | bypasses the VREF filter and the phase detector's low-pass after power-up |
| VDD | supply | 1.8 V |
| VSS | supply | ground |

## Operating conditions

| quantity | value |
| --- | --- |
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current at IREF | 5 uA |
| clock | 8 MHz |
| source at IN | 200 kohm in parallel with 1 pF (mixer stand-in) |
| load at Z | 0.5 pF |
| sign-off corners | tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C), fast_hot (ff, 1.98 V, 85 C, low R and C) |

## Results by corner

The figures below come from the clean-clone run of `.ci/run` (`signoff run signoff/anobiq.toml`),
as in the README. The core is the extracted layout (capacitance only) in every bench that holds
it, and the other blocks are schematics with estimated wire loads. The follower, `ota_gm` and DAC
benches hold a single block's schematic.

| figure | limit | tt | slow_cold | fast_hot | from |
| --- | --- | --- | --- | --- | --- |
| f0 after calibration, error | within 3 % | +0.60 % | +2.19 % | -0.32 % | extracted |
| held code, half unit on | | 19 | 38 | 5 | extracted |
| f0 at the reset code before calibration | printed | +0.04 % | -15.0 % | +20.2 % | extracted |
| calibration time after reset release | 48 us | 44.1 us | 44.1 us | 44.1 us | extracted |
| supply current, calibrated, tone off | 400 uA at tt | 295 uA | 321 uA | 269 uA | extracted |
| THD at 200 mVpp on Z | 1 % | 0.24 % | 0.57 % | 0.23 % | extracted |
| input-referred noise at 1 MHz | 3.5 pA/rtHz | 5.16 | 4.48 | 5.98 | extracted, missed |
| uncalibrated -3 dB bandwidth | 380 to 660 kHz | 525 kHz | 455 kHz | 592 kHz | extracted |
| bandwidth at codes 0 and 63 against the reset code | within 5 % | -2.5 % | -2.0 % | -2.1 % | extracted |
| Y-to-X follower phase margin | 55 deg | 77 deg | 86 deg | 75 deg | extracted |
| W regulation loop phase margin | 55 deg | 73 deg | 81 deg | 72 deg | extracted |
| power-up settling, reset held | 20 us | 13.3 us | 13.1 us | 10.8 us | extracted |
| follower gain at 0.58 V peak against small signal | within 0.2 % | -0.08 % | -0.14 % | -0.03 % | schematic |
| tail DAC smallest step, 30 seeds | above 0 | 0.74 LSB | | | schematic |
| tone DAC smallest step, 30 seeds | above 0 | 0.91 LSB | | | schematic |
| OTA source node at Z's trough | 0.15 V | 0.19 V | 0.06 V | 0.34 V | schematic, missed at slow_cold |

The noise row is missed at every corner, by the OTA, after three recorded attempts. The OTA tail
node's headroom is missed at slow_cold after three recorded attempts. The stretch rows (f0 within
1.5 % and noise under 2.5 pA/rtHz) are missed at slow_cold and at every corner respectively. The
noise is an estimate from .noise of the circuit held at its calibrated state, because ngspice has
no periodic noise analysis and its devices are silent in transient.

## Tuning range

f0 at the ends of the tail code, half unit off, comes from `make datasheet` (the `held` bench of
`records/records.toml`, an .ac of the whole circuit at a fixed code with the extracted core). The
figures are in `doc/plots/figures.csv`.

| corner | f0 at code 0 | f0 at code 19 (reset) | f0 at code 63 | span, code 63 over code 0 |
| --- | --- | --- | --- | --- |
| tt | 752.1 kHz | 1000.4 kHz | 1419.8 kHz | 1.89 |
| slow_cold | 639.1 kHz | 849.9 kHz | 1205.5 kHz | 1.89 |
| fast_hot | 901.9 kHz | 1202.0 kHz | 1709.2 kHz | 1.90 |

1 MHz lies inside the range at every corner. The narrowest margins are at code 0 at fast_hot
(9.8 % below 1 MHz) and at code 63 at slow_cold (20.6 % above). The bandwidth stays between 445 and 592 kHz over the codes at every corner.

## Area

The drawn core (FTFN, OTA, R, Rlead, C1 and C2) is 214,286 um^2 (`core.area_um2`, extracted
layout, clean-clone run of `.ci/run`). It holds 11,562 fF of wiring capacitance outside the
devices. The OTA tail DAC, the tone DAC, the phase detector and the bias block are not drawn yet,
so the whole IP has no area figure.

![core layout](core_layout.png)

## Supply current

The supply current with the filter calibrated and the tone off (`cal.idd_ua`, extracted core) is
295 uA at tt, 321 uA at slow_cold and 269 uA at fast_hot in the clean-clone run, against the
specification's 400 uA at tt and 1.8 V. The temperature record's calibration at -40 C (typical
process, 1.8 V) gave 277.7 uA.

## Temperature

We calibrated once at -40 C (typical process, 1.8 V) and then held the code while the temperature
was swept (`make temperature`, record in `records/temperature.md`, extracted core). The search held
code 16 with the half unit, at +0.95 % from 1 MHz.

| temperature (C) | f0 at the held code (kHz) | error | within 3 % |
| --- | --- | --- | --- |
| -40 | 1009.5 | +0.95 % | met |
| -15 | 996.5 | -0.35 % | met |
| 10 | 982.0 | -1.80 % | met |
| 35 | 966.2 | -3.38 % | missed |
| 60 | 949.4 | -5.06 % | missed |
| 85 | 931.3 | -6.87 % | missed |

f0 falls by about 0.063 % per kelvin at a fixed code, so a single cold calibration holds 3 % only
up to about 30 C. The specification's row asks for 3 % after a calibration at each corner, which the
results by corner meet. A receiver that runs over a wide temperature swing must repeat the search
(a reset) when its temperature has moved by more than about 40 K.

## Mismatch

The calibrated f0 over 200 fixed seeds (`make mismatch`, record in `records/mismatch.md`) comes
from the Python model on transistor draws. Each seed's comparator offset is simulated with
`benches/offset.sp` and its OTA segment gm and tail currents with `records/draws.sp`, both
schematics, and the model's search turns them into a held code and an f0. The model's corner comes
from its block benches with the extracted core. The calibration transient is not run per seed.

| corner | worst f0 error | seeds outside 3 % | seeds outside 1.5 % (stretch) | held codes |
| --- | --- | --- | --- | --- |
| tt | +1.48 % (seed 12) | 0 of 200 | 0 of 200 | 15 to 22 |
| fast_hot | +2.01 % (seed 120) | 0 of 200 | 38 of 200 | 3 to 7 |

Over the 200 seeds the comparator's threshold has a sigma of 0.94 mV at tt and 0.96 mV at fast_hot
(specification 2 mV), about means of 2.55 and 3.17 mV. The mean is the designed threshold for the
staircase harmonics.

## Crossings

Each block's shortest bench also ran at the crossings of the specification's ranges that the
sign-off corners leave out (`make crossings`, record in `records/crossings.md`): ss at 1.62 V and
85 C with high R and C, ff at 1.62 V and 85 C with low R and C, ss at 1.62 V and -40 C with low R
and C, and ff at 1.98 V and 85 C with high R and C. The DAC and offset benches ran 3 seeds there.
The run's status words say "on the schematic" for every row, as for every row of a configuration
of kind models, while `pm` and `bw` hold the extracted core.

Every block works at every crossing, and every row is met except the OTA tail node's headroom:

| crossing | OTA source node at Z's trough (limit 0.15 V) |
| --- | --- |
| ss, 1.62 V, 85 C, high R and C | 0.121 V, missed |
| ss, 1.62 V, -40 C, low R and C | 0.084 V, missed |
| ff, 1.62 V, 85 C, low R and C | 0.180 V, met |
| ff, 1.98 V, 85 C, high R and C | 0.285 V, met |

This is the same miss as at slow_cold (0.06 V), which stays listed as unmet after three recorded
attempts. The nearest other rows are the bandwidth spread over the codes at ss, -40 C with low R
and C (-4.51 % against 5 %) and the uncalibrated bandwidth there (639 kHz against 660 kHz).

## Curves

The plots are drawn by `doc/plots/make_plots.py` (`make datasheet`), which starts its own runs
through `signoff sim` and reads the temperature record's calibration from its run folder, so
`make temperature` must have run first. Every curve holds the extracted core.

The response at codes 0, 19 and 63 at tt (`bw` bench of `signoff/anobiq.toml`) shows f0 moving
while the bandwidth and the peak stay put.

![response at three codes](plots/response.png)

f0 against code at each corner comes from the `held` bench, half unit off.

![f0 against code](plots/f0_code.png)

The input noise at the reset code, with each block's part, comes from the `noise_spectrum` bench
(one .noise point a frequency, grouped as in the `noise` bench). It is an estimate from .noise of
the clocked circuit held with the tone off, because ngspice has no periodic noise analysis. At
1 MHz it gives 5.14, 3.90 and 6.90 pA/rtHz at tt, slow_cold and fast_hot at the reset code. The
noise row is judged at the held code instead (results by corner). The OTA holds most of the noise
below 3 MHz.

![input noise](plots/noise.png)

The calibration at -40 C (typical process, 1.8 V) is the temperature record's run. Reset is
released at 2 us, the search tries six bits, and done rises 44.1 us after release with code 16 and
the half unit.

![calibration](plots/calibration.png)

## Model

The Python model (`model/anobiq.py`) takes its parameters from block benches at each corner and
runs the search as the logic does. The figures below come from the `model` bench in
the clean-clone run of `.ci/run` (extracted core), which also runs the transistors' own
calibration and one .ac of the whole circuit at the model's held code.

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| held code, model (half unit on) | 19 | 38 | 6 |
| calibrated f0, model | +0.61 % | +2.12 % | +1.37 % |
| held code and f0, the transistors' calibration | 19, +0.60 % | 38, +2.19 % | 5, -0.32 % |
| model against the .ac at the model's code | +0.004 % | -0.065 % | +0.043 % |
| model against the transistors' calibration (`model.f0_agree_pct`, within 2 %) | +0.004 % | -0.065 % | +1.70 % |
| staircase harmonics at the strobe | 3.28 mV (-2.26 ns) | 3.19 mV (-1.96 ns) | 3.36 mV (-2.39 ns) |
| designed comparator threshold that cancels them | 3.28 mV | 3.19 mV | 3.36 mV |
| tail reference boost for the OTA's compression, as a gm ratio | 1.0087 | 1.0200 | 1.0092 |

The comparator's built threshold has a mean of +2.65 mV at tt (offset bench), so about 0.6 mV
of the harmonic term is left, which is under 0.5 ns at the strobe. The boost is sized from the
OTA's gm at the search amplitude against small signal, and is not built into this OTA. At tt the
model gives f0(0)/f0(19) = 0.750 and f0(63)/f0(19) = 1.416 with a largest step of 2.01 %, against
0.752 and 1.419 from the .ac of the whole circuit.

At fast_hot the model holds one code above the transistors, which leaves 0.3 % of the 2 % row.
The model leaves out REF's error against Z's mean and the comparator's kickback on Z, which are of
the size of that difference.
