# Width bound

For every cell that it builds, `olhvsynth` prints the cell's width in sites, a lower bound that no placement of its netlist can beat, and the difference. A cell at its bound cannot be made narrower by a better order of its gates, only by another netlist or other rules. This note gives the method, a hand count for XOR2_X1 and MAJ3_X1, and the table of the library.

## Method

The bound looks only at the netlist after folding. Each diffusion type forms a graph with nets as vertices and fingers as edges, supply nets included. A connected graph with k vertices of odd degree needs at least max(1, k / 2) strips, so a common order of the columns has at least as many breaks as the type that needs more strips, less one. A cell has one column for each gate net as often as the larger of its NMOS and PMOS finger counts on that net.

A gap between two columns may be left without a contact (`Gat_b1`, 0.25 um) only where both its NMOS net and its PMOS net are internal series nets: degree two, and no gate, port or rail on them. The number of such gaps is at most the smaller of the two types' counts of these nets. A gap beside a column with only one type may also be that short, so it is counted as such. Every forced break takes a whole break gap: a contact and its end of diffusion on each side and `Act_b` between them, 2 (`Cnt_f` + `Cnt_a` + `Cnt_c`) + `Act_b` = 0.89 um. Every other gap takes a contact, 2 `Cnt_f` + `Cnt_a` = 0.38 um. The bound adds the column lengths (the longest gate of each column), these gaps and the two diffusion ends, each the side margin `Act_b` / 2 (rounded up to the grid, 0.105 um) and `Cnt_f` + `Cnt_a` + `Cnt_c` (0.34 um), and rounds the sum up to whole sites of 0.48 um.

The plan priced a break at `Act_b` alone on top of a contacted gap. A break gap is 0.51 um wider than a contacted gap, which is more than `Act_b` (0.21 um), so the bound above is tighter and still a lower bound. Narrow fingers, steps in diffusion width and the placer's own choices can only make a cell wider.

## Hand count

Both cells have NMOS gates of 0.45 um, so every column is 0.45 um long.

XOR2_X1 (NOR2 and AOI21, five columns). The NMOS graph has VSS of degree four and N1, N2 and Y of degree two, so one strip serves. The PMOS graph has VDD (three), N1 (one), P2 (three) and Y (one) of odd degree, so it needs two strips, and the cell has at least one break. N2 and P1 are the internal series nets, one of each, so at most one gap is uncontacted. Of the four gaps, one is a break, one is uncontacted and two are contacted:

| Part | Count | um |
|---|---|---|
| Columns | 5 x 0.45 | 2.25 |
| Diffusion ends | 2 x (0.105 + 0.34) | 0.89 |
| Break gap | 1 x 0.89 | 0.89 |
| Uncontacted gap | 1 x 0.25 | 0.25 |
| Contacted gaps | 2 x 0.38 | 0.76 |
| Sum | | 5.04 |

5.04 um is 10.5 sites, so the bound is 11 sites (5.28 um).

MAJ3_X1 (mirror carry and inverter, six columns). In the NMOS graph VSS has degree four (three carry fingers and the inverter), X1 three, X2 and CN two and Y one, so X1 and Y are the odd vertices and one strip serves. The PMOS graph is the same with VDD, X3 and X4. X2 and X4 are the internal series nets, so at most one gap is uncontacted, and the other four gaps are contacted:

| Part | Count | um |
|---|---|---|
| Columns | 6 x 0.45 | 2.70 |
| Diffusion ends | 2 x (0.105 + 0.34) | 0.89 |
| Uncontacted gap | 1 x 0.25 | 0.25 |
| Contacted gaps | 4 x 0.38 | 1.52 |
| Sum | | 5.36 |

5.36 um is 11.2 sites, so the bound is 12 sites (5.76 um), as the plan expected for both cells. XOR2_X1 comes out at 11, one site below the plan's figure, because it has five columns and not the six of an inverter pair and an AOI22. `tests/test_bound.py` repeats both counts.

## Library

Every logic cell of the library reaches its bound. TAP has no devices and so no bound.

| Cell | Sites | Width (um) | Bound (sites) | Over |
|---|---|---|---|---|
| INV_X1 | 3 | 1.44 | 3 | 0 |
| MAJ3_X1 | 12 | 5.76 | 12 | 0 |
| TAP | 4 | 1.92 | - | - |
| XOR2_X1 | 11 | 5.28 | 11 | 0 |

The table is what `make cells` printed in the CI run (`bash .ci/run`) on a clean clone of commit 8e8ba24. Six of the nineteen netlists of the placer benchmark, which are not library cells, end 1 to 3 sites above their bound (the placer benchmark in the specification lists them).
