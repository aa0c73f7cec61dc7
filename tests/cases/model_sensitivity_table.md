# VOUT sensitivity to one-device mismatch (DR-1, R-4)

## Sigma at VOUT by pair

| pair | sigma (mV) | sigma of tilt (mV) |
|---|---|---|
| Mp3/Mp4 | 3.00 | 0.30 |
| R5B/R6B | 4.00 | 0.40 |
| root-sum-square | 5.00 | 0.50 |

## Against the budget
