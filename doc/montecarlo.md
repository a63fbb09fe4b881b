# Monte Carlo record

The montecarlo bench ran 100 fixed-seed mismatch samples at tt (1.8 V, 27 C), the first ten of them the draw that the sign-off's rows use. The record comes from `make montecarlo` at commit ce4f431. The input stage, the ota, the gain divider and the trim DAC are their extractions, and the bias is its schematic. Each sample was trimmed at 1.8 V and 27 C as production does, kept its code, and was then read in both ranges at the trim point and at the four corners of supply and temperature. Every figure here is from that run of the transistor-level circuit.

| Figure | Limit | Mean | Sigma | Least | Greatest | Outside the limit | Unit |
|---|---|---|---|---|---|---|---|
| IA gain at 500 Hz, 40 dB range | 39.46 to 40.46 | 40.04 | 0.057 | 39.82 | 40.17 | 0 of 100 | dB |
| IA gain at 500 Hz, 52 dB range | 51.46 to 52.46 | 52.06 | 0.0621 | 51.83 | 52.19 | 0 of 100 | dB |
| CMRR at 50 Hz, 52 dB range | at least 85 | 102.7 | 8.55 | 90.44 | 131 | 0 of 100 (48 below the stretch 100) | dB |
| PSRR at 50 Hz, 52 dB range, input-referred | at least 70 | 106.7 | 8.62 | 94.23 | 143.1 | 0 of 100 | dB |
| VREF | 0.582 to 0.618 | 0.6015 | 0.0115 | 0.5743 | 0.6347 | 9 of 100 | V |
| Trim step at the kept code, 1.8 V, 27 C | reported | 0.4103 | 0.0272 | 0.2589 | 0.4674 | - | mV |
| Beta-multiplier current | reported | 0.9953 | 0.0242 | 0.9036 | 1.06 | - | uA |
| Supply current of the amplifier, bias and reference buffer | reported | 51.1 | 0.95 | 47.37 | 53.41 | - | uA |
| Offset before trim, 1.80 V, 27 C | -6.4 to 6.4 | -0.05398 | 0.836 | -2.379 | 1.978 | 0 of 100 | mV |
| Offset before trim, 1.62 V, 0 C | -6.4 to 6.4 | -0.05365 | 0.82 | -2.33 | 1.952 | 0 of 100 | mV |
| Offset before trim, 1.98 V, 0 C | -6.4 to 6.4 | -0.05431 | 0.822 | -2.335 | 1.956 | 0 of 100 | mV |
| Offset before trim, 1.62 V, 70 C | -6.4 to 6.4 | -0.05306 | 0.864 | -2.454 | 2.023 | 0 of 100 | mV |
| Offset before trim, 1.98 V, 70 C | -6.4 to 6.4 | -0.05314 | 0.867 | -2.46 | 2.028 | 0 of 100 | mV |
| Offset after trim, 1.80 V, 27 C | -0.5 to 0.5 | 0.003293 | 0.118 | -0.2147 | 0.2018 | 0 of 100 | mV |
| Offset after trim, 1.62 V, 0 C | -0.5 to 0.5 | 0.002541 | 0.124 | -0.2695 | 0.2465 | 0 of 100 | mV |
| Offset after trim, 1.98 V, 0 C | -0.5 to 0.5 | 0.00277 | 0.125 | -0.2721 | 0.2478 | 0 of 100 | mV |
| Offset after trim, 1.62 V, 70 C | -0.5 to 0.5 | 0.003678 | 0.119 | -0.2351 | 0.231 | 0 of 100 | mV |
| Offset after trim, 1.98 V, 70 C | -0.5 to 0.5 | 0.003804 | 0.119 | -0.234 | 0.2317 | 0 of 100 | mV |

The IA gain limits are the channel's at 500 Hz in the 1 kHz band with the biquad's droop of 0.26 dB added back, because the bench reads OUT_IA ahead of the biquad.

- IA gain at 500 Hz, 40 dB range: a sigma of 0.057 dB, within the 0.1 dB that the gain_sigma row holds on ten samples.
- IA gain at 500 Hz, 52 dB range: a sigma of 0.062 dB, within the 0.1 dB that the gain_sigma row holds on ten samples.
- Every sample ran to the end and printed all its figures.

![IA gain of every sample in both ranges](img/montecarlo_gain.png)
