# Isolbox extraction test (DR-4)

The buffers' NMOS follower sits in an isolbox (isolated p-well, bulk tied to source). Before the
first integrator is drawn, this test asks whether signoff's extraction (Magic and netgen) matches
an isolated hv NMOS. It is a test cell, not part of the IP. Its configuration lives here, not in
signoff/, so `make test` does not run it.

## Files

| file | what |
|---|---|
| `draw_iso_nmos.py` | draws `build/extract/iso_nmos.gds` and `iso_nmos_mos.gds` with the kit's KLayout PCells (SG13_dev: nmosHV, isolbox, ptap1) |
| `iso_nmos.spice` | the schematic: `XM1 D G S S sg13_hv_nmos w=4u l=0.45u ng=2 m=1` and `XD1 S NW VSS isolbox l=10u w=10u`, in the form xschem writes for the kit's symbols |
| `iso_nmos_mos.spice` | the same drawing's schematic without the isolbox element, so that signoff runs Magic on it |
| `iso.toml` | kind analog, kit ihp-sg13g2, corners tt, ss_hot (ss, 3.0 V, 85 C), ff_cold (ff, 3.6 V, -20 C); no rows; bench `isocap` |
| `isocap.sp` | the isolbox junctions' capacitance on S and NW, from the kit model (schematic) |
| `../../mk/extract.mk` | `make extract-iso`, `make extract-iso-drc`, `make extract-iso-cap` |

The cell: one sg13_hv_nmos, w=4u l=0.45u ng=2 (2 fingers of 2 um), in an isolbox of outer
l=w=10u. The isolbox's inner p-well is 7.9 um square, so every device sits at least 1 um inside the
n-ring. A 0.6 x 2 um ptap1 sits in the p-well, 0.8 um from the NMOS active, and is tied to the
outer source strips on Metal1 (S = bulk). A 1 x 2 um ptap1 sits outside the ring (VSS, the
substrate). The PCell's contact ring ('O') is the NW tie. Ports D, G, S, NW and VSS are labelled
on Metal1 (8/25) in the top cell. `signoff validate tests/extract/iso.toml` accepts the file with
no rows, no limits include and no locked file. No locked `iso.limits.toml` exists.

## What was run and what was seen

    make extract-iso        # = klayout -zz -r tests/extract/draw_iso_nmos.py, then
                            #   signoff extract tests/extract/iso.toml iso_nmos iso_nmos_mos

signoff printed:

    FAIL  iso_nmos: Magic can't extract the isolbox of iso_nmos: name the project's own netlist as its 'extracted'
    wrote build/extracted/iso_nmos_mos.spice

1. **With the isolbox in the schematic, signoff does not run Magic.** It refuses the cell at
   once, before any extraction, and asks for the project's own extracted netlist
   (`extracted = "path"` in the cell's entry). `signoff help drawn` says that netlist must match
   the schematic and hold at least half of Magic's capacitance. According to signoff's own source,
   its `lvs` check uses the kit's KLayout deck instead of Magic for such a cell. That check was
   not run here (see point 4 for what the deck does).

2. **Without the isolbox element, Magic and netgen match the drawing.** Magic extracts two
   fingers. Their bulk is on the isolated p-well net, which is S through the inner tap, and not on
   the substrate. The substrate is a separate net (VSS, from the outer tap), and the n-ring with
   the nBuLay is a third net (NW). The device lines of `build/extracted/iso_nmos_mos.spice`:

        X0 D G S S sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
        X1 S G D S sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
        Cw5 NW S 9.2738e-16
        Cw6 NW VSS 1.1191e-15

   Magic's .ext (build/signoff/iso.extract.iso_nmos_mos/cells/iso_nmos_mos/flat.ext) shows the
   p-well as one node ("pw", 62.4 um2, the whole 7.9 x 7.9 um inside the ring) and the n-ring as a
   "dnw" node. Magic's tech file has no isolbox device, so **no diode is extracted**: there is no
   p-well/n-ring diode (dpwdnw) and no n-ring/substrate diode (ddnwpsub). The wells leave only
   the two wiring capacitors above. Moving the inner tap from 0.8 um to 1.3 um from the NMOS did
   not change the match.

3. **What the missing diodes weigh.** `make extract-iso-cap` (`signoff sim tests/extract/iso.toml
   isocap --corner tt --schematic`, S at 1.8 V, NW at AVDD 3.3 V) gives, from the kit's isolbox
   model:

        cs_ff = 49.763      (S: the p-well/n-ring junction; Magic has 0.93 fF NW-S)
        cnw_ff = 66.8359    (NW: both junctions; Magic has 0.93 + 1.12 fF)

   So a netlist that Magic extracted from a schematic without the isolbox is missing about 50 fF
   on the follower's source for a 10 um box. It would also miss the two junctions' leakage. The
   follower's source is the buffer output, so this cannot be dropped.

4. **The kit's KLayout LVS deck** (run directly as `run_lvs.py --layout=build/extract/iso_nmos.gds
   --netlist=tests/extract/iso_nmos.spice --topcell=iso_nmos`, in /tmp) does find the isolbox, but
   the netlists do not match. Its extraction:

        .SUBCKT iso_nmos G VSS S D
        M$1 S G D \$4 sg13_hv_nmos L=0.45u W=4u AS=1.06p AD=1.06p PS=7.06u PD=7.06u
        D$3 \$4 \$2 \$1 isolbox a=100p p=40u
        R$4 VSS \$1 ptap1 A=2p P=6u
        R$5 S \$4 ptap1 A=1.2p P=5.2u

   NW is missing, and the isolbox's n terminal ($2) connects to nothing. There are two reasons in
   the deck's rules. It takes no n-tap under the Recog.diode layer that the isolbox PCell draws,
   so the PCell's own contact ring is not a tie. And it connects nBuLay, the isolbox's n terminal,
   to nothing but the isolbox device, not to NWell. An ntap1 added on the ring (a trial, not kept)
   gave an NW net on the NWell, still apart from the isolbox's terminal. Unless the deck is
   mended, signoff's `lvs` check, which uses this deck for an isolbox cell, is expected to fail
   this cell on NW.

5. **DRC.** `make extract-iso-drc` runs the kit's KLayout deck (main and maximal rule sets, flat,
   one thread, no density) on iso_nmos: no violations. The first drawing had two. One was M1.b: a
   20 nm gap between the inner tap's Metal1 and the source bar, which also left the bulk on a net
   of its own in the first extraction. The other was M1.d: the gate pad at 0.078 um2. Both are
   mended in the script.

## Reading

Magic sees the isolated p-well correctly: the NMOS bulk is on its own well net, tied to S by the
inner tap, and not on the substrate. It does not see the isolbox as a device, and signoff knows
this: it will not extract a cell whose schematic holds an isolbox. The kit's KLayout deck sees the
device but leaves its n terminal unconnected. The path that signoff names is therefore the cell's
own `extracted` netlist: Magic's netlist of the cell with the isolbox element added, which must
match the schematic and hold at least half of Magic's capacitance. signoff's `lvs` check on such a
cell (through the kit deck) was not run here, and is expected to fail on the n-ring until the deck
connects nBuLay. That makes it a candidate for a 'tool:' row, with this test's Magic match
(iso_nmos_mos) and `isocap` as the own checks that stand in.
