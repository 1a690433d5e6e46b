# Rule change

The library is drawn from the kit's rule table, so a changed rule value should move every cell by itself, with no hand edit. This study changes one value in a copy of the table, builds the library again with `--rules COPY`, and checks the result two ways: the widths against a hand calculation, and the layouts against the kit's own DRC decks run on that same copy.

## Run in make check

`make rule-change` runs in `make check`. It grows one minimum and shortens one maximum, each by a quarter.

Act_b (Activ space) grows from 0.21 to 0.2625 um, which the rule reader takes up to 0.265 um on the 5 nm grid. In a logic cell, every gap between neighbouring columns that holds a diffusion break in either row grows by the same 55 nm, and each of the two side margins (half of Act_b, rounded up to the grid) grows from 0.105 to 0.135 um. A fill cell has no diffusion, and the TAP's ties keep NW_e1 from its edges, so neither moves. The height is set by the track count and does not move. The hand calculation for XOR2_X1, whose placement has one break gap, is

    5.170 um + 1 x 0.055 um + 2 x 0.030 um = 5.285 um, which rounds up to 12 sites of 0.48 um (11 before).

`python -m olhvsynth.studies.rule_change widths` builds every cell with the kit's table and with the copy and fails on any width (in nm and in sites) or height that differs from the hand calculation. In the run of `make rule-change JOBS=2` on commit 979b15c every cell matched:

| Cell | Break gaps | Width with the kit's table | With Act_b grown | Sites |
|---|---|---|---|---|
| BUF_X2 | 0 | 3.000 um | 3.060 um | 7 -> 7 |
| DFFR_X1 | 6 | 16.440 um | 16.830 um | 35 -> 36 |
| FILL1 | - | 0.480 um | 0.480 um | 1 -> 1 |
| FILL4 | - | 1.920 um | 1.920 um | 4 -> 4 |
| INV_X1 | 0 | 1.340 um | 1.400 um | 3 -> 3 |
| MAJ3_X1 | 0 | 5.360 um | 5.420 um | 12 -> 12 |
| TAP | - | 1.920 um | 1.920 um | 4 -> 4 |
| XOR2_X1 | 1 | 5.170 um | 5.285 um | 11 -> 12 |

The widths are placement widths before rounding to sites. No cell changed height (5.88 um).

The library built with the grown Act_b then goes through the kit's decks run on the same copy (`python -m olhvsynth.studies.rule_decks library`), each cell placed between two of its own TAPs as signoff places row cells. As signoff does, the main deck runs twice, once for the front end and once for the back end (Metal1 to Metal5 and the vias), and the extra deck once. The main deck reads its rule values as `tech_rules.merge(default_rules)`, so the kit's default table wins over a given copy. The study therefore sets `drc_json_default` to the copy, so that the copy is the table that wins, and `drc_json` to a second, identical copy, because the deck skips `drc_json` when it names the same file as the default and would then warn that every rule fell back on the defaults. The run fails unless the log names exactly those two files, on the deck's fallback warning, and when the loaded table differs from the kit's in anything but the changed key. The extra deck does not read the table. Where it writes a rule's value as a number (28 of the 45 keys, in 40 lines), the study runs a copy of it with each such line changed by command, and otherwise the deck as the kit gives it. In the same run all 24 deck runs were clean, and the main deck read Act_b as 0.2625 um.

LU_a (latch-up distance, a maximum) shortens from 20 to 15 um. The TAP pitch is twice the shorter of LU_a and LU_b less the TAP width, rounded down to sites, so it falls from 37.92 to 27.84 um. The same netlist is routed again with that pitch (`make block` with the copy), and `python -m olhvsynth.studies.rule_change taps` compares each row's TAPs with the fewest that the pitch allows, one at each end and none further apart than the pitch. It fails on a row with fewer, and unless the whole block takes more TAPs than before. In the same run the block took 63 TAPs instead of 56, with the widest distance 26.88 um against the pitch of 27.84 um. For a row of 81.60 um the fewest TAPs are 4 at either pitch, so the rise comes from the flow's staggered placement: rows 0 and 12 went from 6 to 7 TAPs and the even inner rows from 4 to 5.

## Control

A deck that never read the changed value would pass every layout, so the study also checks that the kit's layout fails against a grown rule that it meets exactly (`python -m olhvsynth.studies.rule_decks control`). DFFR_X1 meets Act_b exactly at its breaks. In the run of `make rule-change` on commit 979b15c, with Act_b grown by one grid step (0.215 um), the main deck reported 6 Act.b violations on the kit-built DFFR_X1, and none at the kit's 0.21 um. Gat_b1 (the space of 3.3 V gates) is written as a number in the extra deck, so the study edits a copy of that deck by command and shows the changed line:

    line 1731: GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.25.um, consider_intersecting_edges: false, polygon_output: true)
    now:       GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.3.um, consider_intersecting_edges: false, polygon_output: true)

MAJ3_X1 gave one Gat.b1 violation in that copy and none in the kit's deck. The study knows the extra deck's lines of 28 of the 45 keys, and the sweep below runs each of them in a changed copy. `tests/test_rule_decks.py` checks that the control fails when the grown value is not loaded, which is the case when `drc_json_default` is left at the kit's table.

## Following every rule

`make rule-sweep` (not part of `make check`) changes each of the 45 rules that the synthesiser reads, one at a time, by a third up and a quarter down. The new value is taken outward onto the rule's own step, which is two grid steps for a width drawn about a grid point and one for any other length, so that every change is at least a quarter. An area is only scaled. Each of the 90 copies builds the eight cells and the 48 layout cases (`tests/cases/layout` and the six placer netlists), each netlist on its own so that one stop leaves the others built. The cells that were built are then placed in one row with a TAP before, between and after them and run through the same three decks as in the run in `make check`. The layout cases are built but not run through the decks.

A build from a changed table must succeed, or stop with an error that names the rule. A stop in placement or routing now adds the rules that differ from the kit's and the template's fixed row, for example "DFFR_X1: net CP cannot be routed, which stays too close to net MB at x = 10.32 um, y = 1.26 um, with the rule table's Gat_c at 0.24 (the kit's 0.18), in the template's row of 14 Metal1 tracks and a 1.56 um NMOS row". The first tries and the sweep led to these changes in the synthesiser. With the kit's table none of them moves a shape.

| Change | Case that failed |
|---|---|
| A contact whose window holds no Metal1 track row gets a row of its own at the point of its window nearest a track, which the routing grid holds as well | Cnt_a, Cnt_c, Gat_b and Gat_c in either direction stopped with "no Metal1 row crosses a contact" |
| A narrow finger at the rail side moves away from the rail where its contact's Metal1 would come within M1_b of it | Gat_b at 0.135 um put a 0.30 um finger's contact 0.01 um too close to the VSS rail |
| A track row whose wire would come within M1_b of a rail is left out | M1_b at 0.24 um gave six M1.b violations between the VSS rail and wires on the track at 0.42 um |
| Widths drawn about a grid point (M1_a, Mn_a, V1_a, Cnt_a and M1_e_w) take an even number of grid steps; an exact one of an odd number stops with a named error | Cnt_a at 0.215 um would have drawn 0.21 um contacts |
| NWell encloses the PMOS row by the larger of NW_c1 and NW_e1, and the gap keeps the larger of NW_d1 and NW_f1 | NW_c1 at 0.465 um gave 20 NW.e1 violations at the TAP's N+ tie |
| Metal2 on a track is as wide as Mn_a or as Via1 with Mn_c either side, whichever is wider | Mn_a at 0.15 um gave 31 M2.c1 violations, Mn_c at 0.01 um 62 M2.c |
| Two Via1 on neighbouring Metal2 tracks may not come closer than V1_b | V1_b at 0.295 um gave one V1.b violation (the tracks leave 0.29 um between two vias) |
| The TAP's window in the pSD is at least pSD_b wide | pSD_b at 0.415 um gave 10 pSD.b violations |

In the run of `make rule-sweep JOBS=8` on commit 979b15c, which took 2,387 s on eight cores, 59 of the 90 copies built every cell and layout case and the library passed all three decks. 29 stopped in at least one netlist, and 2 built everything but the decks found violations. The table of every copy, with each stop and the cell widths that moved, is in the sweep's report (`doc/studies/rule_sweep.md`, written by the same command). The copies that built moved the widths as expected: Act_b and Cnt_f grown widen DFFR_X1 and XOR2_X1 by a site, Act_b shrunk narrows DFFR_X1, and NW_e1 changes the TAP's width.

Two rules cannot be judged on these cells by the decks. pSD.i1 looks only at pSD shapes wholly inside ThickGateOx, which the row's pSD crosses, and TGO.c keeps only errors over Activ, so it misses the ThickGateOx edge across the gate's width (DR86). Their runs pass without showing that the rule holds.

## Listed misses

Every copy that is not clean is listed here, by what stops it. A stop names the rule, and a stop in placement or routing also the template's row.

| Copies | What happens | Reason |
|---|---|---|
| Act_a, Gat_a3 and Gat_a4 grown | every netlist with a narrower finger or a shorter gate stops, naming the device and the rule (for example "MN0 length 0.45 um is below Gat_a3 (0.6 um)") | the netlists are sized for the kit's values and must be sized again; the template is not at fault |
| Gat_b, Gat_c, NW_c1, NW_d1, NW_e1 and NW_f1 grown | MAJ3_X1, C14_FA and C20_FA_MAJ3 stop at the placer's limit of 1,000,000 search nodes, and for the NWell rules C04_AOI22, C10_MAJ3_AOI22, C12_CARRY2 and C16_AOI22_X4 as well | the larger gate end or N to P gap shortens the PMOS row, because the template fixes the NMOS row at 1.56 um, so wide PMOS devices fold into more fingers and the search over more columns passes its limit |
| Gat_b, Gat_c and Cnt_c shrunk, Gat_c, M1_b, V1_a, V1_b and V1_c1 grown | DFFR_X1 stops: a net cannot be routed | DFFR_X1 fills its 35 sites and the template's 14 tracks; with fewer gate contact rows, wider spacing or larger vias the router finds no solution in the placements it is handed, and it does not widen a cell |
| 18 copies (Act_b both ways, Cnt_a both ways, Cnt_c both ways, M1_a both ways, Gat_b1, Cnt_f, M1_b, M1_c1, M1_e_w, V1_a, V1_b and V1_c1 grown, Gat_b and Gat_c shrunk) | the layout case C20_FA_MAJ3 stops: a net cannot be routed | with the kit's values it routes in only two of its eight placements (Layout cases), so any change that costs Metal1 room takes both away |
| M1_b grown | C10_MAJ3_AOI22, C12_CARRY2, C14_FA and two DUAL cases also stop in routing | as for DFFR_X1, with the rows at 0.42 and 5.46 um closed |
| pSD_a grown, pSD_i1 shrunk | TAP stops: "the pSD window round the N+ tie leaves 370 nm of pSD at the band's edge, below pSD_a (415 nm)", so no row can be judged | the PMOS band is too short for a window and pSD_a on both sides; the template's row would have to grow |
| Cnt_a grown, M1_a shrunk | the extra deck finds Cnt.h, M1.c and M1.c1 at every contact (461 and 527), and with Cnt_a grown CntB.a | the contact's Metal1 pad is as wide as a wire (M1_a), so it no longer covers a contact wider than the wire; the pad must be at least the contact's width |
| Cnt_c shrunk | the main deck finds Cnt.g1 (108) and Cnt.g2 (72) | not looked into yet |
| M1_a grown | the back end finds 91 M1.a | not looked into yet |
| TGO_a grown, TGO_c shrunk | the extra deck finds 27 TGO.a | ThickGateOx ends TGO_c past the rows' diffusion, which no longer covers TGO_a once TGO_a exceeds TGO_c; the template must take the larger |
| pSD_i1, TGO_c in either direction | clean, but not judged | the decks cannot see the edge that the template draws to these rules (DR86) |

The four rows before the last are layouts that build but are not clean, which is worse for a user than a stop, so `project:study:rule_change` stays open in `signoff/pending` until they are fixed and the sweep is run again.
