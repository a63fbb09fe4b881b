# Monte Carlo record

The montecarlo bench ran 100 fixed-seed mismatch samples at tt (1.8 V, 27 C), the first ten of them the draw that the sign-off's rows use. The record comes from `make montecarlo` at commit cedd59c. Every drawn leaf that the amplifier holds is its extraction: the input stage, the ota, the gain divider, the trim DAC and the bias. Each sample was trimmed at 1.8 V and 27 C as production does, kept its code, and was then read in both ranges at the trim point and at the four corners of supply and temperature. Every figure here is from that run of the transistor-level circuit.

| Figure | Limit | Mean | Sigma | Least | Greatest | Outside the limit | Unit |
|---|---|---|---|---|---|---|---|
| IA gain at 500 Hz, 40 dB range | 39.46 to 40.46 | 40.04 | 0.0564 | 39.85 | 40.15 | 0 of 100 | dB |
| IA gain at 500 Hz, 52 dB range | 51.46 to 52.46 | 52.06 | 0.0662 | 51.88 | 52.23 | 0 of 100 | dB |
| CMRR at 50 Hz, 52 dB range | at least 85 | 105 | 8.69 | 90.68 | 126.4 | 0 of 100 (29 below the stretch 100) | dB |
| PSRR at 50 Hz, 52 dB range, input-referred | at least 70 | 105.6 | 8.68 | 90.55 | 135.6 | 0 of 100 | dB |
| VREF | 0.582 to 0.618 | 0.6007 | 0.00913 | 0.5803 | 0.6196 | 5 of 100 | V |
| Trim step at the kept code, 1.8 V, 27 C | reported | 0.4178 | 0.0315 | 0.3222 | 0.5196 | - | mV |
| Drop across R_B, which the beta multiplier's current makes | reported | 97.54 | 1.11 | 94.91 | 100.3 | - | mV |
| Supply current of the amplifier, bias and reference buffer | reported | 51.06 | 0.918 | 48.65 | 53.14 | - | uA |
| Offset before trim, 1.80 V, 27 C | -6.4 to 6.4 | 0.1305 | 0.832 | -2.026 | 2.084 | 0 of 100 | mV |
| Offset before trim, 1.62 V, 0 C | -6.4 to 6.4 | 0.1265 | 0.812 | -2.008 | 2.075 | 0 of 100 | mV |
| Offset before trim, 1.98 V, 0 C | -6.4 to 6.4 | 0.1269 | 0.814 | -2.011 | 2.079 | 0 of 100 | mV |
| Offset before trim, 1.62 V, 70 C | -6.4 to 6.4 | 0.1351 | 0.858 | -2.055 | 2.097 | 0 of 100 | mV |
| Offset before trim, 1.98 V, 70 C | -6.4 to 6.4 | 0.1354 | 0.86 | -2.058 | 2.102 | 0 of 100 | mV |
| Offset after trim, 1.80 V, 27 C | -0.5 to 0.5 | -0.004602 | 0.126 | -0.238 | 0.2001 | 0 of 100 | mV |
| Offset after trim, 1.62 V, 0 C | -0.5 to 0.5 | -0.006464 | 0.124 | -0.2479 | 0.2055 | 0 of 100 | mV |
| Offset after trim, 1.98 V, 0 C | -0.5 to 0.5 | -0.006865 | 0.125 | -0.25 | 0.2038 | 0 of 100 | mV |
| Offset after trim, 1.62 V, 70 C | -0.5 to 0.5 | 0.0002247 | 0.137 | -0.2411 | 0.2691 | 0 of 100 | mV |
| Offset after trim, 1.98 V, 70 C | -0.5 to 0.5 | 8.937e-05 | 0.138 | -0.2383 | 0.2733 | 0 of 100 | mV |

The IA gain limits are the channel's at 500 Hz in the 1 kHz band with the biquad's droop of 0.26 dB added back, because the bench reads OUT_IA ahead of the biquad.

- IA gain at 500 Hz, 40 dB range: a sigma of 0.056 dB, within the 0.1 dB that the gain_sigma row holds on ten samples.
- IA gain at 500 Hz, 52 dB range: a sigma of 0.066 dB, within the 0.1 dB that the gain_sigma row holds on ten samples.
- Every sample ran to the end and printed all its figures.

![IA gain of every sample in both ranges](img/montecarlo_gain.png)
