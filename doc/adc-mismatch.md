# The converter with mismatch

`make adc-mismatch` runs the adc bench at slow on the nominal circuit and on three fixed-seed mismatch samples
(`signoff sim signoff/sar10.toml adc --corner slow --samples 3`). Each run powers up, calibrates, converts 0.1 V,
1.25 V, 2.4 V and the bin centre of code 512, and calibrates again after a one-cycle reset. Beside each code on
transistors stands the model's code at the input the pin had when it was sampled, from the model's block
simulations of the same sample. The figures are from the run at commit 7e8fdb4 on the schematic, with rrbuf's
extracted core. CI does not run it.

## Codes

| Run | Trim code, power-up / after reset | Input (V) | Pin at the sample (V) | Code | Model's code | Code error (LSB) |
|---|---|---|---|---|---|---|
| nominal | 16 / 16 | 0.1 | 0.0999994 | 41 | 41 | +0.540 |
| | | 1.25 | 1.24999 | 512 | 512 | +0.502 |
| | | 2.4 | 2.4 | 983 | 983 | +0.462 |
| | | 1.2512 | 1.25121 | 512 | 512 | +0.002 |
| sample 1 | 16 / 16 | 0.1 | 0.0999989 | 40 | 40 | -0.460 |
| | | 1.25 | 1.24999 | 511 | 511 | -0.498 |
| | | 2.4 | 2.4 | 982 | 982 | -0.538 |
| | | 1.2512 | 1.25121 | 512 | 512 | +0.002 |
| sample 2 | 12 / 12 | 0.1 | 0.0999977 | 41 | 40 | +0.541 |
| | | 1.25 | 1.24999 | 511 | 512 | -0.498 |
| | | 2.4 | 2.39999 | 982 | 982 | -0.537 |
| | | 1.2512 | 1.25122 | 512 | 512 | +0.002 |
| sample 3 | 16 / 16 | 0.1 | 0.0999997 | 40 | 40 | -0.460 |
| | | 1.25 | 1.24999 | 511 | 511 | -0.497 |
| | | 2.4 | 2.4 | 983 | 982 | +0.462 |
| | | 1.2512 | 1.25121 | 512 | 512 | +0.003 |

Every code error is within 0.55 LSB, the calibration takes 48 cycles in every run, and the trim code after the
short reset is the one found at power-up.

## The model against the transistors

The model's code differs from the transistors' by one code in three of sixteen conversions, in samples 2 and 3,
which is model_agree's limit. Each of these inputs lies within 0.05 LSB (0.1 mV) of a code edge: 0.1 V is 40.96 LSB,
1.25 V is the edge of code 512 itself, and 2.4 V is 983.04 LSB. A code apart there can mean a difference of 0.1 mV at the
comparator's input, and says little of how far apart the two are in volts. At the bin centre of code 512, half an LSB from either edge, the model and the transistors
agree in every run.

## Bin centres

`make adc-centres CORNER=tt` converts the bin centres of codes 41, 512 and 983 after one calibration, on the nominal
circuit, and prints each code beside the model's. Since the run prints none of the adc bench's other figures,
signoff lists those rows as not measured and the target exits with an error status. At commit 7e8fdb4 (trim code 17,
48 cycles):

| Bin centre of code | Pin at the sample (V) | Code | Model's code | Code error (LSB) |
|---|---|---|---|---|
| 41 | 0.101369 | 41 | 41 | -0.021 |
| 512 | 1.25122 | 512 | 512 | +0.000 |
| 983 | 2.40117 | 983 | 983 | -0.021 |

The centres were not run on the mismatch samples.
