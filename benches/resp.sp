cunbiq resp: impulse response of the whole filter on transistors over 28 samples
* An input pulse of 0.4 V differential (INP +0.2 V, INN -0.2 V about 1.8 V), through 50 ohm with
* 100 ps edges, held over exactly one sample instant: its edges fall half way between two sample
* instants (where p2 ends and p1 begins; the track-and-hold then tracks, and Vh settles long before
* p1 ends), so the filter sees a discrete unit impulse.
* Outputs are sampled at CKOUT's falling edge (DR-3) by benches/post_resp.py, which also checks
* that the pulse's edges stay clear of every sample instant. Power (AVDD and DVDD, so the IREF
* pin's current too) is averaged over whole periods, from one CKOUT fall to another, by the same script.
.include ../spice/cunbiq.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param trel = {spd > 0.5 ? 160n : 80n}
* The logic starts CKS a few CLK periods after RST_N rises and releases PRST two periods later. The
* impulse comes 20 periods after the release, when the output's own settling from the preset to its
* offset has fallen to 0.675^20 = 4e-4 of its step; after six periods (10 %) a mismatch sample's
* drift read as an undecayed tail. A p2 starts at a CLK rising edge (tclk/4 + k.tclk); the edges sit
* half a period plus 1 ns after it, that is half way between two sample instants (CKOUT falls
* 1-3 ns after p2 begins), whatever the speed.
.param timp = {trel + 20*ts + tclk/4 + 0.5*ts + 1n}
* 28 samples after the impulse: the poles' radius 0.675 leaves 0.675^28 = 2e-5, so the last five
* samples stay near 1e-4 of the peak, against the 1e-3 that the post script allows (24 left 7e-4)
.param nimp = 28
.param tend = {timp + (nimp + 3)*ts}
* The kit-cell logic switches at every CLK edge and would hold a 12.5 MS/s run past 10 minutes, so
* at 12.5 MS/s and in the 100 MS/s stretch setting the analog core is clocked by bench sources at
* its level shifters (core_env.spice), and the power figure leaves out the logic's own (see the
* README). 50 MS/s from the 100 MHz CLK at the nominal 3.3 V, the setting of power_50, main_typ and
* the circuit faults, keeps the kit cells; at the other supplies (the corners where no power row
* judges) the core runs alone too, which takes a run from about 8.5 to 2 minutes.
.if ((spd > 0.5) || (fclk > 1.5e8) || (vdd < 3.29) || (vdd > 3.31))
.include core_env.spice
vrun cks_run 0 1
.else
.include top_env.spice
.include clock.spice
.endif
vinp inp_s cmi pwl(0 0 {timp} 0 {timp+100p} 0.2 {timp+ts} 0.2 {timp+ts+100p} 0)
vinn inn_s cmi pwl(0 0 {timp} 0 {timp+100p} -0.2 {timp+ts} -0.2 {timp+ts+100p} 0)
rinp inp_s inp 50
rinn inn_s inn 50
.tran 1n {tend}
.control
save v(inp) v(inn) v(inp_s) v(inn_s) v(outp) v(outn) v(vcm) v(ckout) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
run
write resp.raw v(inp) v(inn) v(inp_s) v(inn_s) v(outp) v(outn) v(vcm) v(ckout) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
.endc
.end
