# anobiq datasheet

anobiq is a self-calibrating 1 MHz channel band-pass filter for a low-IF receiver in SKY130. The
mixer's output current enters at IN and the filtered voltage leaves at Z. One FTFNTA with R, C1
and C2 gives Vz/Iin = (s/C1) / (s^2 + s/(C1 R) + gm/(C1 C2 R)), so R (20 kohm) sets the peak
transimpedance, which the `bw` bench gives as 23.0, 24.5 and 21.8 kohm at tt, slow_cold and
fast_hot at the reset code. C1 R sets the bandwidth, and the OTA's gm moves f0 alone. After
reset the calibration logic (`rtl/cal_sar.sv`) injects a 1 MHz staircase tone at IN, reads the
sign of Z at the tone's zero crossing with a StrongARM comparator, and searches the OTA's 6-bit
tail code so that f0 lands on 1 MHz. It then holds the code, adds a half unit and stops the tone.

## Pins

The pins are the ports of `blocks/anobiq.sp`, in order. The digital inputs come from the
calibration logic.

| pin | direction | function |
| --- | --- | --- |
| IN | analog input | signal current from the mixer, and the tone DAC's output |
| Z | analog output | filter output, about 0.57 VDD at DC |
| IREF | bias input | reference current of 5 uA, drawn from VDD into this pin |
| CLK | digital input | 8 MHz clock with a 50 % duty cycle. The tone steps on its rising edges and the comparator strobes on its falling edges. |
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
| clock | 8 MHz, 50 % duty cycle |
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
| f0 after calibration, error | within 3 % | +0.93 % | +2.28 % | +0.12 % | extracted |
| held code, half unit on | | 22 | 42 | 7 | extracted |
| f0 at the reset code before calibration | printed | -2.84 % | -17.5 % | +16.9 % | extracted |
| calibration time after reset release | 48 us | 44.1 us | 44.1 us | 44.1 us | extracted |
| supply current, calibrated, tone off | 400 uA at tt | 305 uA | 332 uA | 276 uA | extracted |
| THD at 200 mVpp on Z | 1 % | 0.23 % | 0.63 % | 0.23 % | extracted |
| input-referred noise at 1 MHz | 3.5 pA/rtHz | 5.29 | 4.59 | 6.13 | extracted, missed |
| uncalibrated -3 dB bandwidth | 380 to 660 kHz | 496 kHz | 430 kHz | 561 kHz | extracted |
| the same at -40 and 85 C and at 1.62 and 1.98 V | 380 to 660 kHz | | 398 to 447 kHz | 549 to 631 kHz | extracted |
| peak of Vz/Iin at the reset code | | 23.0 kohm | 24.5 kohm | 21.8 kohm | extracted |
| bandwidth at codes 0 and 63 against the reset code | within 5 % | -2.5 % | -2.0 % | -2.0 % | extracted |
| Y-to-X follower phase margin | 55 deg | 77 deg | 86 deg | 75 deg | extracted |
| W regulation loop phase margin | 55 deg | 73 deg | 81 deg | 71 deg | extracted |
| power-up settling, reset held | 20 us | 13.5 us | 13.1 us | 10.9 us | extracted |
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
| tt | 730.8 kHz | 971.6 kHz | 1378.2 kHz | 1.89 |
| slow_cold | 620.4 kHz | 824.6 kHz | 1169.3 kHz | 1.88 |
| fast_hot | 877.5 kHz | 1168.8 kHz | 1661.0 kHz | 1.89 |

1 MHz lies inside the range at every corner, with the narrowest margins at code 0 at fast_hot
(12.2 % below 1 MHz) and at code 63 at slow_cold (16.9 % above). The bandwidth stays between 420
and 561 kHz over the codes at every corner.

The range is narrowest at the ends of supply and temperature, where the passives decide it. The
`bw` bench over the crossings record's grid gives f0 at code 0 of 986.2 kHz with ss, 1.98 V,
-40 C and low R and C (1.4 % below 1 MHz), and f0 at code 63 of 1051.0 kHz with ff, 1.62 V, 85 C
and high R and C (5.1 % above).

## Area

The drawn core (FTFN, OTA, R, Rlead, C1 and C2) is 215,090 um^2 (`core.area_um2`, extracted
layout, clean-clone run of `.ci/run`). It holds 11,596 fF of wiring capacitance outside the
devices. The OTA tail DAC, the tone DAC, the phase detector and the bias block are not drawn yet,
so the whole IP has no area figure.

![core layout](core_layout.png)

## Supply current

The supply current with the filter calibrated and the tone off (`cal.idd_ua`, extracted core) is
305 uA at tt, 332 uA at slow_cold and 276 uA at fast_hot in the clean-clone run, against the
specification's 400 uA at tt and 1.8 V. The temperature record's calibration at -40 C (typical
process, 1.8 V) gave 286.7 uA.

## Temperature

We calibrated once at -40 C (typical process, 1.8 V) and then held the code while the temperature
was swept at 1.8 V (`make temperature`, record in `records/temperature.md`, extracted core). The
search held code 19 with the half unit, at +1.55 % from 1 MHz.

| temperature (C) | f0 at the held code (kHz) | error | within 3 % |
| --- | --- | --- | --- |
| -40 | 1015.5 | +1.55 % | met |
| -15 | 1002.4 | +0.24 % | met |
| 10 | 987.7 | -1.23 % | met |
| 35 | 971.9 | -2.81 % | met |
| 60 | 955.0 | -4.51 % | missed |
| 85 | 936.9 | -6.31 % | missed |

f0 falls by about 0.062 % per kelvin at a fixed code, so this cold calibration holds 3 % only up
to about 38 C. The specification's row asks for 3 % after a calibration at each corner, which the
results by corner meet. f0 at a held code moves with the supply as well as with the temperature,
so a receiver must repeat the search (a reset) after either has moved. No run here moves both, so
we give no figure for how far they may move.

## Mismatch

The calibrated f0 over 200 fixed seeds (`make mismatch`, record in `records/mismatch.md`) comes
from the Python model on transistor draws. Each seed's comparator offset is simulated with
`benches/offset.sp` and its OTA segment gm and tail currents with `records/draws.sp`, both
schematics, and the model's search turns them into a held code and an f0. The model's corner comes
from its block benches with the extracted core. The calibration transient is not run per seed.

| corner | worst f0 error | seeds outside 3 % | seeds outside 1.5 % (stretch) | held codes |
| --- | --- | --- | --- | --- |
| tt | +1.57 % (seed 35) | 0 of 200 | 3 of 200 | 18 to 25 |
| fast_hot | +1.92 % (seed 196) | 0 of 200 | 23 of 200 | 5 to 9 |

Over the 200 seeds the comparator's threshold has a sigma of 0.94 mV at tt and 0.96 mV at fast_hot
(specification 2 mV), about means of 2.55 and 3.17 mV. The mean is the designed threshold for the
staircase harmonics.

## Crossings

Each block's shortest bench also ran at the crossings of the specification's ranges that the
sign-off corners leave out (`make crossings`, record in `records/crossings.md`): ss at 1.62 V and
85 C with high R and C, ff at 1.62 V and 85 C with low R and C, ss at 1.62 V and -40 C with low R
and C, ff at 1.98 V and 85 C with high R and C, and ff at 1.98 V and -40 C with low R and C. The
DAC and offset benches ran 3 seeds there. The bandwidth row over -40 and 85 C and 1.62 and
1.98 V ran at each crossing as well.
The run's status words say "on the schematic" for every row, as for every row of a configuration
of kind models, while `pm` and `bw` hold the extracted core.

Every block works at every crossing, and every row is met except the OTA tail node's headroom:

| crossing | OTA source node at Z's trough (limit 0.15 V) |
| --- | --- |
| ss, 1.62 V, 85 C, high R and C | 0.121 V, missed |
| ss, 1.62 V, -40 C, low R and C | 0.084 V, missed |
| ff, 1.62 V, 85 C, low R and C | 0.180 V, met |
| ff, 1.98 V, 85 C, high R and C | 0.285 V, met |
| ff, 1.98 V, -40 C, low R and C | 0.254 V, met |

This is the same miss as at slow_cold (0.06 V), which stays listed as unmet after three recorded
attempts. The nearest other rows are the bandwidth spread over the codes at ss, -40 C with low R
and C (-4.30 % against 5 %), the uncalibrated bandwidth over the grid (393.4 kHz with ff, 1.62 V,
85 C and high R and C, and 635.6 kHz with ss, 1.98 V, -40 C and low R and C) and the comparator
offset at ff, 1.98 V and -40 C (a sigma of 1.65 mV over 3 seeds against 2 mV).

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
released at 2 us, the search tries six bits, and done rises 44.1 us after release with code 19 and
the half unit.

![calibration](plots/calibration.png)

## Model

The Python model (`model/anobiq.py`) takes its parameters from block benches at each corner and
runs the search as the logic does. The figures below come from the `model` bench in
the clean-clone run of `.ci/run` (extracted core), which also runs the transistors' own
calibration and one .ac of the whole circuit at the model's held code.

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| held code, model (half unit on) | 22 | 42 | 8 |
| calibrated f0, model | +0.96 % | +2.17 % | +1.71 % |
| held code and f0, the transistors' calibration | 22, +0.93 % | 42, +2.28 % | 7, +0.12 % |
| model against the .ac at the model's code | +0.03 % | -0.11 % | -0.07 % |
| model against the transistors' calibration (`model.f0_agree_pct`, within 2 %) | +0.03 % | -0.11 % | +1.58 % |
| staircase harmonics at the strobe | 3.10 mV (-2.12 ns) | 3.01 mV (-1.86 ns) | 3.18 mV (-2.27 ns) |
| designed comparator threshold that cancels them | 3.10 mV | 3.01 mV | 3.18 mV |
| tail reference boost for the OTA's compression, as a gm ratio | 1.0088 | 1.0198 | 1.0091 |

The comparator's built threshold has a mean of +2.65 mV at tt (offset bench), so about 0.45 mV
of the harmonic term is left, which is under 0.5 ns at the strobe. The boost is sized from the
OTA's gm at the search amplitude against small signal, and is not built into this OTA. At tt the
model gives f0(0)/f0(19) = 0.750 and f0(63)/f0(19) = 1.416 with a largest step of 2.01 %, against
0.752 and 1.418 from the .ac of the whole circuit.

At fast_hot the model holds one code above the transistors, which leaves 0.4 % of the 2 % row.
The model leaves out REF's error against Z's mean and the comparator's kickback on Z, which are of
the size of that difference.
