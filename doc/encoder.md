# csdac9 encoder

## The design

csdac9 is driven by the first-order mismatch-shaping tree encoder of "Why Dynamic-Element-Matching DACs Work" (Section II-D and Section III). rtl/dem_encoder.v takes a nine-level code x from 0 to 8 and sets the eight unit bits c1 to c8 so that they sum to x. The data path from x to c is combinational, and the state is clocked at the sample rate.

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clock | 1 | in | sample clock, state changes on the rising edge |
| reset | 1 | in | synchronous, active high, clears every running sum and loads the LFSR seed |
| x | 4 | in | code 0 to 8; 9 to 15 are not codes |
| c | 8 (c[8:1]) | out | unit bits, c[k] drives unit k |

Seven switching blocks form a tree. Block 1-8 splits x into a top half (x + s) / 2 for units 1 to 4 and a bottom half (x - s) / 2 for units 5 to 8. Blocks 1-4 and 5-8 split those halves again, and the four three-level swap cells 1-2, 3-4, 5-6 and 7-8 drive the bits. Each block's s is 0 when its input is even and +1 or -1 when it is odd, so the two halves always add up to the input and equation (13) holds by construction.

Each block keeps two flip-flops, whether its running sum of s is zero and the sign of that sum. When the input is odd and the sum is zero, s takes its sign from the block's pseudorandom bit (+1 for a 1). When the sum is not zero, s takes the opposite sign, which brings the sum back to zero. The running sum therefore stays within +/- 1, as equation (6) asks. A swap cell uses the parts that Fig. 4 of the tutorial lists, four two-to-one multiplexers, an XOR and two flip-flops.

One flip-flop per block, the sign of the last nonzero s, is not enough (review finding R4). It cannot tell a running sum of +1 from a sum of 0 after (-1, +1), so the block either drives the sum to +2 or never uses its pseudorandom bit.

The seven pseudorandom bits come from one 23-bit LFSR on x^23 + x^18 + 1, a primitive polynomial, so the sequence has the full period of 2^23 - 1. The LFSR steps seven bits a clock, and each block takes one of the seven new bits. No bit of the sequence is used by two blocks or in two cycles. After reset the LFSR holds the seed 0x2b5c3d.

## The check

tb/dem_encoder_tb.v runs under Icarus. It reads a code file (one code per line, lines starting with '#' are comments) and writes a trace with one line per cycle, holding x, c1 to c8 and each block's s and pseudorandom bit, and a closing line with the cycle count. A code file line that is not a code from 0 to 8 stops it with an error line in the trace.

`python3 -m cusplace.dem.check TRACE --codes FILE [--ratio]` reads the trace and prints one line per equation and block.

- (13): c1 + ... + c8 equals x in every cycle.
- (4): each block's s is 0 at even input, +1 or -1 at odd input, and equals the top half minus the bottom half, with both halves read from the unit bits.
- (6): the running sum of s of every block stays within +/- 1.
- sign: in every cycle where a block's running sum is zero and its input is odd, s has the sign that the pseudorandom bit gives. With --ratio, s must also be +1 in 50 % +/- 1 % of those cycles, over at least 10 000 of them.

It exits with 1 on any miss and with 2 on a trace that it can't read (missing, empty, cut, garbled, or stopped by the testbench).

cusplace/dem/encoder.py is a bit-exact model of the RTL, LFSR included. tests/test_encoder.py compares it with the Icarus trace over the first 10 000 cycles of every case.

## Cases and results

`make encoder` compiles the testbench, runs it on each code file of tests/cases/encoder and runs the check. tests/cases/encoder/generate.py wrote the code files. The seeds are fixed, so every run prints the same figures.

| Case | Cycles | What it exercises |
|---|---|---|
| ramp | 1024 | codes 0 up to 8 and back, 64 times |
| held | 576 | each code held for 64 cycles; the odd codes 1, 3, 5 and 7 expose R4 |
| random | 200 000 | codes drawn evenly from 0 to 8 |
| deltasigma | 16 384 | a second-order nine-level delta-sigma modulator at OSR 16 on a -6 dBFS sine |

Every case passes (13), (4), (6) and the sign rule in every block. The sign ratio is judged on the random case.

| Block | Cycles at zero sum with odd input | s = +1 |
|---|---|---|
| 1-8 | 44 557 | 50.29 % |
| 1-4 | 44 594 | 49.94 % |
| 5-8 | 44 514 | 49.61 % |
| 1-2 | 44 418 | 49.89 % |
| 3-4 | 44 372 | 49.60 % |
| 5-6 | 44 416 | 50.19 % |
| 7-8 | 44 411 | 50.31 % |

With about 44 500 cycles a block, one standard deviation of the ratio is 0.24 %.

## Tests

- tests/faults/dem_one_flipflop.patch is a deliberate test bug that keeps one flip-flop per block. The test applies it to a copy of rtl/ and runs the held odd codes. The check fails the sign rule in all seven blocks.
- Yosys reads rtl/dem_encoder.v and synthesises 37 flip-flops, 23 for the LFSR and two for each block.
- The modulator of the deltasigma case is compared with the closed-form noise of a second-order loop, 61.1 dB of signal to in-band noise at OSR 16 for a step of a quarter of full scale.
