# Loop scaling

The loop equations of the plan were run in Python (`python3 -m sdm.loop --s2 0.5 0.45 0.4 0.25`, 2^16 samples, a coherent tone near a third of the band, a four-term Blackman-Harris window, ideal quantizer). The figures below are from the model of the loop equations, not from transistors.

| s2 | OSR | SQNR at -3 dBFS | x1 peak | x2 peak, -3 dBFS | x2 peak, -1 dBFS | highest stable input |
|---|---|---|---|---|---|---|
| 1/2 | 32 | 71.1 dB | 0.381 V | 0.576 V | 0.832 V | -0.25 dBFS |
| 1/2 | 64 | 87.0 dB | 0.381 V | 0.576 V | 0.760 V | -0.25 dBFS |
| 2/5 | 32 | 71.1 dB | 0.381 V | 0.461 V | 0.666 V | -0.25 dBFS |
| 1/4 | 32 | 71.1 dB | 0.381 V | 0.288 V | 0.416 V | -0.25 dBFS |
| 1/4 | 64 | 87.0 dB | 0.381 V | 0.288 V | 0.380 V | -0.25 dBFS |

s2 only scales x2 and the quantizer thresholds, so the SQNR and the stable range do not move with it. With s2 = 1/2 the second integrator reaches 0.83 V at -1 dBFS, which leaves one output 0.42 V from vcm and about one Vdsat from the pfet rail at ss_cold. The x2 peak is 1.66 s2 at -1 dBFS, so x2 stays within 0.5 V only for s2 of 0.30 or less. We take s2 = 1/4, which keeps 0.42 V at -1 dBFS and gives whole ratios:

| Quantity | Value |
|---|---|
| Cs2 : Ci2 | 1 : 1 (0.5 pF each) |
| Cd2 | two units of 0.125 pF per side (a quarter of Ci2 each) |
| thresholds at x2 | +-0.05 V and +-0.15 V differential |
| ladder | 32 equal segments of 25 mV from vrefn to vrefp, taps 13, 15, 17 and 19 |

The SQNR at OSR 32 comes out 0.9 dB under the plan's 72 dB. The difference is the tone frequency and window, and 71.1 dB still leaves 4.3 dB over 66 dB before the thermal terms of the noise budget are added, which the model will settle.

The DC check of the same code (`tests/test_loop.py`) gives a mean code of 0.3 of full scale within 0.2 % for a 0.3 FS input, in both polarities.
