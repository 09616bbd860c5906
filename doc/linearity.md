# Linearity of the model

Written by `make linearity` (`python3 -m sairamp.plots linearity`) from the linearity bench at commit 465e090, one `signoff sim` run at each corner. Every figure comes from the model, whose parameters come from block runs of the schematic blocks and the extracted core at the same corner. INL is taken from the model's transition levels against the straight line through the first and the last. The transfer error is the largest distance of a transition from the ideal staircase's, in counts, negative where a code is reached at a lower current than the ideal one, so that the code reads high. The temporal noise is the rms over 40 inputs of the code's spread over 200 seeded conversions each, quantization included.

| corner | INL (counts) | temporal noise (counts rms) | crossing noise (counts rms) | gain (counts/nA) | gain error (%) | transfer error (counts) |
|---|---|---|---|---|---|---|
| tt | 0.042 | 0.319 | 0.199 | 0.5003 | 0.048 | -0.377 |
| slow | 0.028 | 0.338 | 0.190 | 0.4999 | 0.028 | -0.463 |
| fast | 0.222 | 0.325 | 0.206 | 0.5029 | 0.574 | -1.885 |

![INL of the model against code](linearity.png)
