# Channel model records

`make records` writes this note and its three figures with `model/records.py`.

We play long records through the real-number model of the channel (`model/rovelle_channel.sv`, with its own instance of `rtl/rovelle_clkgen.sv`) in Icarus, driven by `model/rovelle_channel_tb.sv` in its record mode. Every band and range is run with a synthetic ECG, with a zero input for noise, with a slow ramp into clipping and with a low tone for the passband gain. Every figure below comes from the model, not from a transistor-level simulation.

## Run

- Parameter file: `build/records/model/spec/model/tt/channel.params` (sha256 f4027729348c), headed "Written by model/rovelle_model.py from block simulations at tt, 1.8 V, 27 C". It was written by `signoff sim signoff/rovelle.toml model --corner tt --out build/records/model`.
- Corner: tt. Trim code 16, which leaves an input offset of -185.8 uV (half a trim step).
- Records: ECG 4 s, noise 4 s, ramp 1 s after a 50 ms hold, tone 15 and 100 Hz. Input records are sampled at 10 kHz. Noise is on in the ECG and noise records with seed 7, and off in the ramp and tone records.
- Icarus Verilog version 13.0 (stable) (v13_0), 16 runs, at most 2 at a time. The Icarus runs took 942 s together and the whole script 480 s.

## Passband gain

The gain of a noiseless tone at a tenth of the corner, at a quarter of the positive swing and corrected for the ideal filter's droop, is the passband gain that refers every other figure to the input. The parameter file gives the same gain through the closed-loop formula of the model and the biquad's DC gain (a_input / a_feedback).

| Band and range | Tone (Hz) | Tone (mV) | Gain, tone (V/V) | Gain, parameter file (V/V) | Difference |
|---|---|---|---|---|---|
| 150 Hz, 40 dB | 15 | 2.942 | 100.519 | 100.521 | -0.002% |
| 150 Hz, 52 dB | 15 | 0.737 | 401.176 | 401.194 | -0.005% |
| 1000 Hz, 40 dB | 100 | 2.942 | 100.487 | 100.521 | -0.034% |
| 1000 Hz, 52 dB | 100 | 0.737 | 401.048 | 401.194 | -0.037% |

## Synthetic ECG

The ECG is a sum of Gaussian P, Q, R, S and T waves at 72 beats a minute, with an R wave of 1 mV in the 40 dB range and 0.25 mV in the 52 dB range. The ideal channel is the input through the passband gain and an ideal two-pole Butterworth at the nominal corner (150 Hz or 1 kHz), computed exactly for the straight-line interpolation that the testbench applies. The noise record uses the same seed and draws the same noise, so subtracting it leaves the noiseless response. The first 100 ms are left out while the biquad settles to its offset.

| Band and range | OUT p-p (mV) | OUT offset (mV) | R gain (V/V) | R gain, ideal (V/V) | rms error with noise (uV) | rms error without noise (uV) | Delay (us) | rms error after delay (uV) |
|---|---|---|---|---|---|---|---|---|
| 150 Hz, 40 dB | 123.89 | -18.66 | 100.45 | 100.50 | 1.581 | 0.428 | 35.3 | 0.007 |
| 150 Hz, 52 dB | 124.77 | -74.48 | 400.44 | 401.08 | 1.524 | 0.107 | 35.3 | 0.002 |
| 1000 Hz, 40 dB | 124.04 | -18.74 | 100.50 | 100.48 | 1.780 | 0.097 | 6.0 | 0.065 |
| 1000 Hz, 52 dB | 125.56 | -74.79 | 401.17 | 401.02 | 1.775 | 0.024 | 6.0 | 0.016 |

The R gain is the mean over 4 beats of the peak above the baseline between T and the next P. The rms errors are referred to the input. The delay is the shift of the ideal channel that minimises the error without noise. Beyond the Butterworth's own delay, about half a biquad period of it is the model's, from the input sample at the fall of ph1e to the update of OUT at the fall of ph2e, and one master cycle is the testbench's, which writes each line at the falling master edge after that update.

![ECG records](img/records_ecg.png)

*From the channel model in Icarus: model/records.py, tt parameter file sha256 f4027729348c, seed 7.*

## Noise

The output of the zero-input record after 0.5 s is split into 1 s Hann segments with half overlap, and its density is divided by the square of the passband gain. The model draws input-referred noise of density noise_white_v^2 (1 + noise_corner_hz / f) once a biquad period. The columns below divide the measured density by that formula and by the ideal filter, and give the square root of the mean ratio over each span. The integrated noise removes the ideal filter before integrating, so that it can be set against band_noise() from the parameter file.

| Band and range | 1-10 Hz | 10-100 Hz | 100 Hz to corner | 0.5-150 Hz (uVrms) | band_noise 0.5-150 Hz (uVrms) | 0.5-1000 Hz (uVrms) | band_noise 0.5-1000 Hz (uVrms) |
|---|---|---|---|---|---|---|---|
| 150 Hz, 40 dB | 1.061 | 1.018 | 1.009 | 1.324 | 1.276 | - | - |
| 150 Hz, 52 dB | 1.061 | 1.018 | 1.009 | 1.324 | 1.276 | - | - |
| 1000 Hz, 40 dB | 0.947 | 1.004 | 0.984 | 1.232 | 1.276 | 1.665 | 1.710 |
| 1000 Hz, 52 dB | 0.947 | 1.004 | 0.984 | 1.232 | 1.276 | 1.665 | 1.710 |

Each estimate averages 6 segments, so the 1-10 Hz span rests on few independent points and can scatter by 10 to 20% from seed to seed. The two ranges of a band draw the same noise from the same seed, so their input-referred figures agree to within the gain measurement, and the figure shows the 40 dB range only.

![Noise records](img/records_noise.png)

*From the channel model in Icarus: model/records.py, tt parameter file sha256 f4027729348c, seed 7.*

## Linearity

A noiseless ramp runs from 1.3 times the input that clips OUT_IA low to 1.3 times the input that clips it high. The best line is fitted where OUT_IA stays within 90% of its swing. OUT is compared with the input delayed by the ideal filter's DC group delay and the delay found on the ECG. The exits are the inputs, on either side of the line's zero, at which the output first leaves the line by 1% of the line's value. The clipping inputs follow from the parameter file (swing over amplifier gain, less the input offset).

| Band and range | Node | Gain (V/V) | Largest deviation (mV) | At input (mV) | Deviation, input-referred (uV) | Exit low (mV) | Exit high (mV) | Clipping inputs (mV) |
|---|---|---|---|---|---|---|---|---|
| 150 Hz, 40 dB | OUT_IA | 100.129 | +0.0764 | -5.127 | +0.763 | -5.778 | +12.074 | -5.717, +11.954 |
| 150 Hz, 40 dB | OUT | 100.522 | +0.0767 | -5.127 | +0.763 | -5.778 | +12.074 | -5.717, +11.954 |
| 150 Hz, 52 dB | OUT_IA | 399.630 | +0.0764 | -1.145 | +0.191 | -1.308 | +3.164 | -1.293, +3.134 |
| 150 Hz, 52 dB | OUT | 401.199 | +0.0767 | -1.145 | +0.191 | -1.308 | +3.164 | -1.293, +3.134 |
| 1000 Hz, 40 dB | OUT_IA | 100.129 | +0.0764 | -5.128 | +0.763 | -5.777 | +12.073 | -5.717, +11.954 |
| 1000 Hz, 40 dB | OUT | 100.522 | +0.0767 | -5.128 | +0.763 | -5.777 | +12.073 | -5.717, +11.954 |
| 1000 Hz, 52 dB | OUT_IA | 399.630 | +0.0764 | -1.146 | +0.191 | -1.308 | +3.164 | -1.293, +3.134 |
| 1000 Hz, 52 dB | OUT | 401.199 | +0.0767 | -1.146 | +0.191 | -1.308 | +3.164 | -1.293, +3.134 |

![Linearity records](img/records_linearity.png)

*From the channel model in Icarus: model/records.py, tt parameter file sha256 f4027729348c, seed 7.*

## Checks

These limits judge the records themselves. A failed check makes `model/records.py` exit non-zero after this note is written.

| Check | Limit | Worst | Result |
|---|---|---|---|
| Tone gain against the parameter file | within 0.5% | 0.037% | met |
| R gain against the ideal channel | within 2% | 0.16% | met |
| Integrated input noise against band_noise() | within 20% | 3.7% | met |
| Repeated OUT samples in the noise records | none | 0 | met |
| Ramps reach both swings of OUT_IA | every record | all | met |

## Findings

- The noise records were checked for repeated OUT samples after their settling (0 found).
- The model's white noise is drawn at the biquad's sample rate and is not folded. The amplifier's wideband noise that the switched-capacitor input samples is therefore missing from these figures.
