# Metal1 track demand

Inside a cell, horizontal Metal1 runs on the Metal1 track rows of the site, at y = 0.42k um, with the VSS and VDD rails on the first and last row. Source and drain contacts on VSS or VDD sit at the rail side of their diffusion and all other contacts at the gap side, so the middle of each diffusion is left for wires. Gate contacts sit in the N to P gap. We count here how many rows MAJ3_X1, FA_X1 and DFFR_X1 need in their shared gate orders and compare that with the rows each candidate row template leaves free.

## Free rows

A row is free when a 0.16 um wire (`M1_a`) on it keeps `M1_b` (0.18 um) from the rails and from the Metal1 over every contact group. We use one contact per group, so that Metal1 runs 0.07 um (`Cnt_c`) plus 0.16 um (`Cnt_a`) plus 0.05 um (`M1_c1`) into the diffusion from its edge. A gap row must also take a gate contact that keeps `Cnt_e` (0.14 um) from both diffusions. With the kit's values the Metal1 spacing always binds first. For the 12-track row (NMOS 0.27 to 1.57 um, PMOS 2.81 to 4.77 um) this gives:

| Row | y (um) | Use | Reason |
|---|---|---|---|
| 1 | 0.42 | blocked | inside the VSS contacts' Metal1, which reaches 0.55 |
| 2 | 0.84 | over NMOS | 0.21 above the VSS contacts, 0.37 below the NMOS gap-side contacts (from 1.29) |
| 3, 4 | 1.26, 1.68 | blocked | overlap the NMOS gap-side contacts (1.29 to 1.55), or clear them by only 0.05 |
| 5 | 2.10 | gap | a gate contact here ends 0.45 from NMOS and 0.63 from PMOS |
| 6 | 2.52 | gap | 0.23 below the PMOS gap-side contacts (from 2.83), gate contact 0.21 from PMOS |
| 7 | 2.94 | blocked | inside the PMOS gap-side contacts (2.83 to 3.09) |
| 8 to 10 | 3.36 to 4.20 | over PMOS | row 8 clears the gap-side contacts by 0.19, row 10 the VDD contacts (from 4.49) by 0.21 |
| 11 | 4.62 | blocked | inside the VDD contacts' Metal1 |

So the 12-track row leaves 1, 2 and 3 rows. Note that row 8 holds by only 10 nm, so an NMOS row 15 nm taller loses it. A second contact per group takes row 2 away completely, and on both PMOS groups it leaves only row 9, which is why we keep one contact. At 14 tracks with an NMOS row of 1.30 um the PMOS row takes all the extra height and gains rows 11 and 12 (1, 2, 5). With an NMOS row of 1.53 um the NMOS side gains row 3 and the PMOS side starts at row 9 (2, 2, 4). Every NMOS row from 1.53 to 1.59 um and from 1.67 to 1.73 um gives the same counts. `olhvsynth.template.build` accepts all of these rows.

## Counting

Each signal net has Metal1 terminals at its source and drain contacts and at its gate contacts (one per shared column, two per split column). An internal series node, which holds a net that appears nowhere else, has no contact, and a supply net uses its rail. A net whose terminals lie at more than one x needs a horizontal wire from its leftmost to its rightmost terminal, so a net joined by shared diffusion or by a single column needs none. The total demand is the largest number of such wires across any cut, counting a lone gate contact as well because it still holds a gap row.

The total does not say where the wires go, so every wire is then given a side: over NMOS, in the gap, over PMOS, or split into one wire over each diffusion. These rules apply:

- Gate contacts always sit on gap rows. A wire over a diffusion reaches them with a jog.
- A vertical strip through the gap (to join a net's NMOS and PMOS contacts, or the two halves of a split net) fills the gap at its cut and must not pass another net's contact.
- In a split column the NMOS gate contact is the lower one, so its net never comes from the PMOS side, and the PMOS gate net never from the NMOS side.
- Two gap wires that are lower in one split column and upper in another would have to cross, so they cannot both run in the gap.

`olhvsynth.studies.tracks.demand` searches these assignments for the least overflow over the free rows and then the fewest rows in all. The figures per group below come from that assignment.

## Results

| Cell | Total | 12 tracks, NMOS 1.30 | 12 tracks, NMOS 1.53 | 14 tracks, NMOS 1.30 | 14 tracks, NMOS 1.53 |
|---|---|---|---|---|---|
| Free rows (N / gap / P) | | 1 / 2 / 3 | 2 / 2 / 2 | 1 / 2 / 5 | 2 / 2 / 4 |
| MAJ3_X1 | 4 | 1 / 1 / 3, fits | 2 / 1 / 2, fits | 1 / 1 / 3, fits | 2 / 1 / 2, fits |
| FA_X1 | 5 | 1 / 2 / 3, fits | 2 / 2 / 2, fits | 1 / 2 / 3, fits | 2 / 2 / 2, fits |
| DFFR_X1 | 6 | 2 / 2 / 4, no | 2 / 2 / 4, no | 2 / 2 / 4, no | 2 / 2 / 4, fits |

MAJ3_X1 fits with one gap row to spare. FA_X1 fits the 12-track row with no spare row in any group, because A, B and CI each span nearly the whole cell.

DFFR_X1 is a static master-slave flip-flop with clocked inverters (C2MOS) and an active-low reset, described with its devices in `template/track_study.toml`. Each latch has a clocked inverter at its input and a clocked NAND2 with RN as its feedback, so RN low forces both storage nodes high in either clock phase and Q falls. The four clocked stages give four split columns, two with CLK on the NMOS and two with CLKB. CLK and CLKB are therefore each the lower gate contact in one column and the upper one in another, so neither can stay on one side, and both run split over the two diffusions. Together with the master and slave nets this asks for 2 NMOS rows and 4 PMOS rows. Its total of 6 equals the 6 free rows of the 12-track row, so a plain density count would have passed it.

The orders in the study file were chosen by a throwaway enumeration (not kept), which ran each order through `demand`. It covered all 12 orders of MAJ3_X1 without a break (all fit at 12 tracks) and all 41,472 orders of FA_X1 with one break. Of these, 48 have the lowest total (5), 24 of those fit at 12 tracks, and we took the first. For DFFR_X1 it covered all 720 orders of its columns with two breaks, the fewest possible, keeping the series order inside each stack as in the study file. None of them fits at 12 tracks with either NMOS row, nor at 14 tracks with an NMOS row of 1.30 um, and 24 fit at 14 tracks with 1.53 um.

The row therefore moves to 14 tracks (5.88 um), and `nmos_row` moves with it to 1.56 um, the middle of the range from 1.53 to 1.59 um. The study file's last row is the template's own, and it gives 2 / 2 / 4 free rows, so all three cells fit. If the NMOS row had stayed at 1.30 um, DFFR_X1 would lack one NMOS row and one clock net would have to go to Metal2.

## Assumptions

- Every device is a single finger that fills its row, so that its gap-side contact sits at the row's gap edge. The synthesiser puts a narrower finger against the rail, and its gap-side contact then lands inside the row and takes more rows: with INV_X1-sized inverters (0.60 and 1.80 um) beside full-row clocked stacks, the template's row leaves N {3}, gap {5, 6}, P {11, 12}, and neither DFFR_X1 nor FA_X1 fits. Narrower fingers can only raise the demand, so 12 tracks stay ruled out, but whether 14 tracks hold DFFR_X1 depends on its widths. The count is to be run again with each cell's own finger spans (design review DR13).
- Folding adds columns and changes the orders.
- The orders have the fewest breaks. The placer ranks by breaks and then width, so its order may differ, and the study should be run again on the placer's orders once they exist.
- The count is a necessary condition only. Which row a wire takes inside its group, the jogs between rows and the pins are left to the router, so a cell with no spare row (FA_X1 at 12 tracks, DFFR_X1 at 14) may still need Metal2 somewhere.
- The strip that joins the two halves of a split net sits where the two wires overlap, or between them if they do not.

## Running

The figures come from the study file and the kit's rule table and technology LEF, read through `olhvsynth.template`:

```
PDK_ROOT=/opt/pdk .venv/bin/python -c 'import olhvsynth.studies.tracks as t; print(t.report(t.study()))'
```

This prints one line per cell and row. The tests in `tests/test_tracks.py` need no kit (`python -m pytest tests/test_tracks.py`).
