# A sine near Nyquist on transistors against the model

`make sine CORNER=tt` converts a -1 dBFS sine at fs x 2039/4096 = 124.45 kHz on the whole converter (rrbuf's
extracted core, every other block from its schematic, the sequencer in Icarus) and compares each code with the error
model's at the same corner (tb/sine.toml, bench/adc.py --sine). Two runs of four conversions each run side by side.
In the first the sine is at a peak at the first sampling instant, so that successive samples fall on alternate peaks
and each conversion tracks a step of about 2.2 V from the one before. In the second the first sample falls on a
rising zero crossing, so that every sample is taken at the sine's steepest slope, 0.871 V/us, alternately rising and
falling. The peaks show the sampled error after a large step (vcm and vref memory), and the steepest points show the
tracking delay.

Each code error is (code + 0.5) - v / LSB, where v is the source's value at the sampling instant, and the model's is
taken at the same v with the source's slope and the previous sample's level. The tb/sine.toml rows hold the largest
difference in each run to 1 LSB.

## Results at tt

The run is `make sine CORNER=tt` at commit 0dcf83f, alone on the machine, the two conversion runs taking 1680 s
and 1641 s. The sampling instant is read where topsw's gate falls through half of avdd, 3.25 to 3.55 ns after the
clock edge. Every code of the model equals the transistors', so both rows are met with a difference of 0 LSB.

| Sample | Input at the sampling instant (V) | Slope (V/us) | Code | Code error, transistors (LSB) | Code error, model (LSB) |
|---|---|---|---|---|---|
| peak 1 | 2.36406 | -0.002 | 968 | +0.18 | +0.18 |
| peak 2 | 0.13600 | -0.010 | 56 | +0.79 | +0.79 |
| peak 3 | 2.36372 | +0.022 | 968 | +0.32 | +0.32 |
| peak 4 | 0.13677 | -0.034 | 56 | +0.48 | +0.48 |
| steepest 1 | 1.25283 | +0.871 | 506 | -6.66 | -6.66 |
| steepest 2 | 1.26229 | -0.871 | 524 | +7.47 | +7.47 |
| steepest 3 | 1.22233 | +0.871 | 494 | -6.17 | -6.17 |
| steepest 4 | 1.29304 | -0.870 | 536 | +6.87 | +6.87 |

At the peaks each sample follows a step of about 2.2 V, and the sampled error after it, 29 uV in the model's block
simulation at tt, moves no code. At the steepest points the sample lags its input by the tracking time constant of
18.0 to 18.9 ns at tt, 6.2 to 7.5 LSB at this slope, of the sign of the slope. That lag is a delay, the same at
every level to within 0.9 ns, and so adds little distortion, which is what the model's SNDR says.

## First run: samples taken at the clock edge
The first run of the bench, at commit 03b3f61, took each sample's input at the rising clock edge that starts it.
At the peaks the model and the transistors gave the same code at all four samples. At the steepest points the
transistors' errors were -5.5, +6.2, -4.9 and +5.6 LSB and the model's -6.5, +7.2, -6.9 and +6.6 LSB, 1 to 2 LSB
apart, against 1 LSB allowed. The model lags its input by its tracking time constant, 18.0 to 18.9 ns at tt, about
6.7 LSB at this slope. The transistors freeze the sample when topsw's gate falls, some nanoseconds after the clock
edge, and the input moves on by 0.36 LSB a nanosecond meanwhile. The bench now reads that instant in each
conversion and takes the input and its slope there.
