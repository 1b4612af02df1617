| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the Y-to-X follower with its load | at least 55 | 71.2 | deg | ss_hot_low_vdd | 71.2 | 71.2 | met on the extracted layout |
| lowest OTA source node at Z's trough (VREF - 0.22 V), codes 0, 19 and 63 | at least 0.15 | 0.081 | V | ss_hot_low_vdd | 0.081 | 0.081 | missed on the schematic |
| uncalibrated -3 dB bandwidth of Vz/Iin | 380 to 660 | 431 | kHz | ss_hot_low_vdd | 431 | 431 | met on the extracted layout |
