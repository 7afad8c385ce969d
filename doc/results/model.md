# Model results

The real-number model (model/cunbiq_model.sv in Icarus Verilog, clkctl as RTL) runs with the parameters of the block benches at tt. These figures come from the model, not from the transistors.

Per half, the model balances the charge at X1 and X2 in each transfer with the buffers' gain, offset and cubic term, the strays at X and at the switched plates, and the step that the switches' channel charge leaves on X1, X2 and the held Vh as p1 ends. Each loop settles over p1 as exp(-t/tau). The model leaves out the switches' and junctions' own nonlinearity, the kick that a sampling capacitor gives a floating X in p2, noise and mismatch, so its THD is that of the buffers alone.

Command: `make model`. Parameters: model/tt.params (benches/model.py at corner tt, 3.3 V, 27 C).

## Spectrum

A coherent tone at fs/64 (64 cycles in 4096 samples) at 50 MS/s, scaled for 1 Vpp differential at the output, is taken after 64 samples of settling (doc/model_spectrum.png).

| Figure | Value |
|---|---|
| input, differential | 1.0516 Vpp |
| output, differential | 0.9993 Vpp |
| THD | -89.5 dBc |
| SFDR | 89.5 dB |

## Magnitude

Coherent cosines on every other bin of a 320-point record, DC to fs/2, at each speed (doc/model_sweep.png, which also shows the ideal H(z)). The -3 dB point and the peaking come from the model's impulse response. At 12.5 MS/s the loops settle with their time constants at quarter bias, while the buffers' gains and offsets and the hold steps are those at full bias.

| Figure | Ideal H(z) | 50 MS/s | 12.5 MS/s |
|---|---|---|---|
| DC gain | 0.9434 | 0.9466 | 0.9466 |
| gain at fs/10 less DC (dB) | +0.002 | +0.082 | +0.082 |
| gain at fs/10 (dB) | -0.503 | -0.395 | -0.395 |
| gain at fs/4 less DC (dB) | -24.07 | -24.30 | -24.30 |
| -3 dB (f/fs) | 0.1357 | 0.1368 | 0.1368 |
| peaking (dB) | 0.501 | 0.530 | 0.530 |

## Parameters

Voltages are from VCM, capacitors and strays in units of Cu, times in ns. The capacitor units are the drawn ones (cunbiq/capacitors.py), and p1_extra_ns is the settling window of the settle bench at tt (10.7 ns) less half a period.

| Parameter | Value |
|---|---|
| vcm | 1.8 |
| ca | 2.239 |
| cb | 2.228 |
| cc | 1.276 |
| cd | 2.577 |
| ce1 | 4.375 |
| ce2 | 4.919 |
| ci1 | 3.667 |
| ci2 | 4.707 |
| a_th | 0.986618 |
| a1 | 0.986619 |
| a2 | 0.983217 |
| vos_th | -0.00703862 |
| vos1 | -0.00703862 |
| vos2 | -0.000334609 |
| k3_th | -0.000792305 |
| k3_1 | -0.00079233 |
| k3_2 | -0.000884655 |
| stray1 | 0.331726 |
| stray2 | 0.503385 |
| cp_ca | 0.30822 |
| cp_cb | 0.898128 |
| cp_cd | 0.21842 |
| cp_ce1 | 0.607346 |
| cp_ce2 | 1.24733 |
| tau1_ns | 0.692929 |
| tau2_ns | 0.826641 |
| tau1_q_ns | 1.7503 |
| tau2_q_ns | 1.84082 |
| p1_extra_ns | 0.7 |
| hold_th | 1.04917 |
| hold1 | 1.09293 |
| hold2 | 1.11105 |
