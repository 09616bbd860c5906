# Linearity of the model

Written by `make linearity` (`python3 -m sairamp.plots linearity`) from the linearity bench at commit 9cc32a9, one `signoff sim` run at each corner. Every figure comes from the model, whose parameters come from block runs of the schematic blocks and the extracted core at the same corner. INL is taken from the model's transition levels against the straight line through the first and the last. The transfer error is the largest distance of a transition from the ideal staircase's, in counts, negative where a code is reached at a lower current than the ideal one, so that the code reads high. The temporal noise is the rms over 40 inputs of the code's spread over 200 seeded conversions each, quantization included.

| corner | INL (counts) | temporal noise (counts rms) | crossing noise (counts rms) | gain (counts/nA) | gain error (%) | transfer error (counts) |
|---|---|---|---|---|---|---|
| tt | 0.042 | 0.330 | 0.214 | 0.5004 | 0.067 | -0.425 |
| slow | 0.028 | 0.347 | 0.205 | 0.4999 | 0.023 | -0.464 |
| fast | 0.222 | 0.347 | 0.221 | 0.5034 | 0.661 | -2.109 |

![INL of the model against code](linearity.png)
