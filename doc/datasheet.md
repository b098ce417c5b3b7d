# nukrail_sar10 datasheet

## Description
nukrail_sar10 is a 10-bit, 250 kS/s successive-approximation ADC macro for IHP SG13G2, for automotive and
industrial sensor interfaces. It converts a single-ended input from 0 V to VREF = 2.5 V. The input is sampled rail to
rail through a buffer whose transconductance is held constant over the input common mode by an electronic zener
between the tails of its complementary input pairs. The buffer drives a bottom-plate-sampled, binary-weighted
cap_cmim array of 1024 units. A StrongARM comparator with a static preamplifier decides each bit, and its offset is
trimmed at every reset by a 5-bit trim DAC. A SystemVerilog sequencer on sg13g2_stdcell runs the calibration and the
conversions. Sixteen 4 MHz clock cycles make one conversion.

The analog blocks run from AVDD = 2.7 to 3.6 V on sg13_hv devices and the sequencer from DVDD = 1.08 to 1.32 V.
Accuracy holds from -40 to 125 C.

## Block diagram

```
            AVDD domain (sg13_hv)                                            DVDD domain (stdcell)
 vin ──[inmux]──┐        ┌────────────[tgsw]── bus ──┬─[dacdrv b9..b0, bd]── bot9..bot0, botd
 vmid ─┘ cal    └─inp[rrbuf]out─┐                    │   bit (lvlup), trkb        │
                  inn───────────┘                    │                      [cdac 1024 Cu]
 vref ──[vmid: rppd VREF/2]── vmid ──[vcm]── vcm ────┼── topsw(smp) ── top ───────┘
                                                     │                 │
 ibias ─[bias]── ib_buf, ib_vcm                      └──── vcm ──[sacomp + trimdac]── q ──[lvldn]── compb ─┐
                                                                     ^ ck, cal, trim[4:0] (lvlup)         │
 clk, rst_n ─────────────────────────────────────────────────────────────────────────────── [sar_seq] ─────┘
```

## Ports
| Port | Direction | Level | Function |
|---|---|---|---|
| vin | input | 0 to 2.5 V | Analog input. The macro's figures assume a source impedance of 1 kOhm or less. |
| vref | input | 2.5 V | Reference. The decoupling is inside the macro. |
| ibias | input | about 0.8 V | Bias current of 10 uA, sunk into a diode-connected sg13_hv nmos. |
| clk | input | DVDD | Clock, 4 MHz, 50 % duty cycle. |
| rst_n | input | DVDD | Reset, active low. Assertion is asynchronous and release is synchronised by two flip-flops. |
| code[9:0] | output | DVDD | Result of the last conversion, held until the next valid. |
| valid | output | DVDD | High for one clock cycle at the end of every conversion. |
| cal_done | output | DVDD | High from the end of calibration until the next reset. |
| avdd, avss | supply | 2.7 to 3.6 V | Analog supply. |
| dvdd, dvss | supply | 1.08 to 1.32 V | Sequencer supply. avss and dvss are joined outside the macro. |

## Timing
A conversion takes 16 cycles of clk. The cycles are counted from the rising edge at which the previous conversion's
valid rises.

| Cycles | Action |
|---|---|
| 15, 0 to 3 | Track. The top plates are held at vcm and the bottom plates follow the buffer. |
| 4, rising edge | The top plates are released. This is the sampling instant. |
| 4, falling edge | The bottom plates leave the buffer. The MSB goes to vref and the other bits to avss. |
| 5 to 14 | One bit a cycle. The trial is set at the rising edge, the comparator is clocked at the falling edge and its decision is taken at the next rising edge. |
| 15 | The code is loaded and valid is high. The bottom plates return to the buffer. |

Code error is defined as (code + 0.5) - vin / LSB with LSB = VREF / 1024 = 2.441 mV, so that it is zero at the
centre of a code's bin.

## Reset and calibration
rst_n must be held low for at least 10 us after avdd, dvdd, vref and ibias are in range, which covers the analog
start-up. While rst_n is low the sequencer holds every output at its reset value. The array tracks, cal is high so
that the buffer's input is on vmid = VREF/2, the trim code is 10000 and the comparator clock is low. code, valid and
cal_done are low.

After the release the sequencer tracks vmid for 40 cycles and samples it with the DAC at mid-code. It then searches
the 5-bit trim code with one comparator decision a cycle, from the MSB down. While cal is high every trim threshold
sits half a step below its value in conversion, so the plain binary search ends on the conversion threshold nearest
the offset and leaves at most half a step of either sign. cal_done rises 48 cycles after the release, and the first
conversion begins at once. A reset during a conversion ends it and starts a fresh calibration.

Calibration removes the offset of the buffer, the sampling switches and the comparator at mid-scale, and the
difference between vmid and the DAC's mid-code. It does not remove what each input pair's own offset adds at the
ends of the range, where only one pair conducts.

## Electrical characteristics

CHARACTERISTICS

## Linearity and spectrum
INL, DNL and the spectrum are the error model's, since a full code sweep or a 4096-sample record on transistors is
far beyond what a run can take. The model converts from each block's simulated parameters at the same corner, with
rrbuf's extracted core in every block simulation that passes through the buffer.

![INL and DNL, model](img/model_inl_dnl.png)

![Spectrum of a -1 dBFS sine at 124.45 kHz, model](img/model_spectrum.png)

The model's terms are the follower's DC error against level, the tracking time constant against level with the real
track load, the sampled error after an input change, each bit's capacitance, the trim search's residual, vmid's error
against mid-code, kT/C noise on the array and the comparator's noise. The comparator's noise is an estimate from a
.noise run of its preamplifier, since ngspice has no periodic noise analysis, and the StrongARM latch's own noise is
not in it. The buffer's and vmid's noise are not in the model. The model takes the sample at the instant topsw opens
and does not know the delay from the clock edge to that instant, which is a constant delay of the input.

## Buffer
The buffer is a unity-gain follower whose loop gain was simulated with the real track load over input common mode
from 0.1 V to VDD-0.1 V.

![Buffer UGF and phase margin against input common mode, extracted core](img/buf_ugf_pm.png)

![Buffer core layout](img/rrbuf.png)

## Area

AREA

## Verification
Every figure of this datasheet comes from `signoff run` on the project's two configurations. signoff/sar10.toml
holds the specification's rows and the project's own, signoff/rrbuf.toml the drawn core's DRC, LVS and extraction.
Rows at slow and fast corners, and the mismatch rows, are run at every corner listed in the tables above. The
planted faults are a slip in the sequencer, caught by its testbench, a swap of two bits' unit trees in the array,
caught by the model's SNDR, the buffer's Miller capacitor wired to avss, caught by buf_step's overshoot, and the
input pmos pair drawn in an avdd well, caught by LVS. What is not met stands in signoff/pending with its best
figure.
