# iso_nmos: one sg13_hv_nmos (w=4u l=0.45u ng=2) in an isolbox, its bulk tied to its source, drawn with
# IHP's KLayout PCells (SG13_dev: nmosHV, isolbox, ptap1). A test cell for DR-4: does Magic/netgen match
# an isolated hv NMOS? It writes build/extract/CELL.gds (never committed) for two cells:
#   iso_nmos      the test cell (schematic tests/extract/iso_nmos.spice, with the isolbox element)
#   iso_nmos_mos  the same drawing, matched against a schematic without the isolbox element, so that
#                 Magic runs on it (signoff runs no Magic on a schematic that holds an isolbox)
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/extract/draw_iso_nmos.py
# Ports, labelled on Metal1 (8/25) in the top cell: D G S(=bulk) NW (isolbox n-ring) VSS (substrate tap).
import os
import pya

OUT = "build/extract"
UM = 1000  # database units (1 nm) per um

if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("SG13_dev PCells not loaded: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")


def box(x1, y1, x2, y2):
    return pya.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM))


def draw(name, tap_gap):
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell(name)
    m1, m1txt = ly.layer(8, 0), ly.layer(8, 25)
    poly, cont, tgo = ly.layer(5, 0), ly.layer(6, 0), ly.layer(44, 0)

    def place(pcell, params, x, y):
        cell = ly.create_cell(pcell, "SG13_dev", params)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(round(x * UM), round(y * UM))))

    # isolbox l = w = 10u: inner p-well (0,0)-(7.9,7.9) um, NWell ring 1.05u, nBuLay under all, contact
    # ring 'O' on Metal1 (the NW tie). Inner 7.9 um leaves >= 1 um from the ring to every device.
    place("isolbox", {"l": "10u", "w": "10u", "cont_ring": "O"}, 0, 0)
    # The NMOS: w=4u in 2 fingers of 2u, l=0.45u: a test size (hv minimum l), not the follower's sizing.
    nx, ny = 3.5, 2.95
    place("nmosHV", {"w": "4u", "l": "0.45u", "ng": "2"}, nx, ny)
    # Isolated p-well tap (the bulk), 0.6u x 2u, tap_gap left of the NMOS active, inside the ring (TGO.b:
    # >= 0.27 um from the thick-oxide edge; Magic joined the whole inner p-well at 0.8 um and at 1.3 um).
    tx = nx - tap_gap - 0.6
    place("ptap1", {"w": "0.6u", "l": "2u"}, tx, ny)
    # Substrate tap outside the isolbox (VSS), 1u x 2u, 0.95 um left of the NWell ring's outer edge (NW.f 0.24).
    place("ptap1", {"w": "1u", "l": "2u"}, -3.0, ny)

    # Gate: a poly bar joins both fingers below the active, one contact, a Metal1 pad (G).
    top.shapes(poly).insert(box(nx + 0.34, ny - 0.80, nx + 1.62, ny - 0.18))
    top.shapes(cont).insert(box(nx + 0.90, ny - 0.57, nx + 1.06, ny - 0.41))
    top.shapes(m1).insert(box(nx + 0.75, ny - 0.62, nx + 1.21, ny - 0.36))  # 0.12 um2 >= M1.d 0.09
    # Thick oxide over the gate bar too, so that the bar does not cross the marker's edge.
    top.shapes(tgo).insert(box(nx - 0.27, ny - 1.07, nx + 2.23, ny + 2.52))
    # Source: outer strips (0.07-0.23, 1.73-1.89) up to a Metal1 bar at the top, joined to the p-well tap (S = bulk).
    top.shapes(m1).insert(box(nx + 0.07, ny + 2.0, nx + 0.23, ny + 2.6))
    top.shapes(m1).insert(box(nx + 1.73, ny + 2.0, nx + 1.89, ny + 2.6))
    top.shapes(m1).insert(box(tx + 0.22, ny + 1.9, tx + 0.38, ny + 2.6))  # overlaps the tap's Metal1 (ends at 1.98)
    top.shapes(m1).insert(box(tx + 0.22, ny + 2.3, nx + 1.89, ny + 2.6))

    labels = {"D": (nx + 0.98, ny + 1.0), "G": (nx + 0.98, ny - 0.49), "S": (nx + 1.0, ny + 2.45),
              "NW": (-0.54, 4.0), "VSS": (-3.0 + 0.5, ny + 1.0)}
    for text, (x, y) in labels.items():
        top.shapes(m1txt).insert(pya.Text(text, pya.Trans(round(x * UM), round(y * UM))))
    os.makedirs(OUT, exist_ok=True)
    ly.write(f"{OUT}/{name}.gds")
    print(f"wrote {OUT}/{name}.gds ({top.dbbox()})")


draw("iso_nmos", 0.8)
draw("iso_nmos_mos", 0.8)
