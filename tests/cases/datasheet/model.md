# Model results

The real-number model runs with the parameters of the block benches at tt. These figures are typed in for the tests.

Command: `make model`. Parameters: model/tt.params.

## Spectrum

| Figure | Value |
|---|---|
| input, differential | 1.0520 Vpp |
| output, differential | 1.0000 Vpp |
| THD | -72.1 dBc |
| SFDR | 74.0 dB |

## Magnitude

| Figure | Ideal H(z) | 50 MS/s | 12.5 MS/s |
|---|---|---|---|
| DC gain | 0.9434 | 0.9440 | 0.9441 |
| gain at fs/10 less DC (dB) | +0.213 | +0.110 | +0.140 |
| gain at fs/10 (dB) | -0.294 | -0.390 | -0.360 |
| gain at fs/4 less DC (dB) | -24.10 | -22.40 | -22.10 |
| -3 dB (f/fs) | 0.1357 | 0.1401 | 0.1407 |
| peaking (dB) | 0.500 | 0.470 | 0.480 |

## Parameters

| Parameter | Value |
|---|---|
| a1 | 0.99 |
