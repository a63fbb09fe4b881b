# Monte Carlo record

The montecarlo bench ran 100 fixed-seed mismatch samples at tt (1.8 V, 27 C), the first ten of them the draw that the sign-off's rows use. The record comes from `make montecarlo` at commit b801d69. The input stage, the ota, the gain divider and the trim DAC are their extractions, and the bias is its schematic. Each sample was trimmed at 1.8 V and 27 C as production does, kept its code, and was then read in both ranges at the trim point and at the four corners of supply and temperature. Every figure here is from that run of the transistor-level circuit.

| Figure | Limit | Mean | Sigma | Least | Greatest | Outside the limit | Unit |
|---|---|---|---|---|---|---|---|
| IA gain at 500 Hz, 40 dB range | 39.46 to 40.46 | 40.03 | 0.0532 | 39.88 | 40.15 | 0 of 100 | dB |
| IA gain at 500 Hz, 52 dB range | 51.46 to 52.46 | 52.06 | 0.0614 | 51.88 | 52.19 | 0 of 100 | dB |
| CMRR at 50 Hz, 52 dB range | at least 85 | 104 | 9.28 | 90.28 | 132 | 0 of 100 (39 below the stretch 100) | dB |
| PSRR at 50 Hz, 52 dB range, input-referred | at least 70 | 106.7 | 8.63 | 93.36 | 140.9 | 0 of 100 | dB |
| VREF | 0.582 to 0.618 | 0.5994 | 0.00938 | 0.5666 | 0.6205 | 4 of 100 | V |
| Trim step at the kept code, 1.8 V, 27 C | reported | 0.4118 | 0.0264 | 0.3132 | 0.4993 | - | mV |
| Beta-multiplier current | reported | 0.9916 | 0.0212 | 0.938 | 1.069 | - | uA |
| Supply current of the amplifier, bias and reference buffer | reported | 50.96 | 0.95 | 48.48 | 54.35 | - | uA |
| Offset before trim, 1.80 V, 27 C | -6.4 to 6.4 | -0.02779 | 0.74 | -1.824 | 1.785 | 0 of 100 | mV |
| Offset before trim, 1.62 V, 0 C | -6.4 to 6.4 | -0.02809 | 0.726 | -1.806 | 1.778 | 0 of 100 | mV |
| Offset before trim, 1.98 V, 0 C | -6.4 to 6.4 | -0.02805 | 0.728 | -1.808 | 1.782 | 0 of 100 | mV |
| Offset before trim, 1.62 V, 70 C | -6.4 to 6.4 | -0.02694 | 0.763 | -1.859 | 1.842 | 0 of 100 | mV |
| Offset before trim, 1.98 V, 70 C | -6.4 to 6.4 | -0.02691 | 0.765 | -1.862 | 1.847 | 0 of 100 | mV |
| Offset after trim, 1.80 V, 27 C | -0.5 to 0.5 | 0.003661 | 0.118 | -0.2088 | 0.2137 | 0 of 100 | mV |
| Offset after trim, 1.62 V, 0 C | -0.5 to 0.5 | 0.003503 | 0.119 | -0.2224 | 0.2506 | 0 of 100 | mV |
| Offset after trim, 1.98 V, 0 C | -0.5 to 0.5 | 0.003676 | 0.12 | -0.2238 | 0.2521 | 0 of 100 | mV |
| Offset after trim, 1.62 V, 70 C | -0.5 to 0.5 | 0.003151 | 0.122 | -0.2505 | 0.235 | 0 of 100 | mV |
| Offset after trim, 1.98 V, 70 C | -0.5 to 0.5 | 0.003273 | 0.122 | -0.2491 | 0.2377 | 0 of 100 | mV |

The IA gain limits are the channel's at 500 Hz in the 1 kHz band with the biquad's droop of 0.26 dB added back, because the bench reads OUT_IA ahead of the biquad.

- IA gain at 500 Hz, 40 dB range: a sigma of 0.053 dB, within the 0.1 dB that the gain_sigma row holds on ten samples.
- IA gain at 500 Hz, 52 dB range: a sigma of 0.061 dB, within the 0.1 dB that the gain_sigma row holds on ten samples.
- Every sample ran to the end and printed all its figures.

![IA gain of every sample in both ranges](img/montecarlo_gain.png)
