# Rule change

The library is drawn from the kit's rule table, so a changed rule value should move every cell by itself, with no hand edit. This study changes one value in a copy of the table, builds the library again with `--rules COPY`, and checks the result two ways: the widths against a hand calculation, and the layouts against the kit's own DRC decks run on that same copy.

## Brief run

`make rule-change` runs in `make check`. It grows one minimum and shortens one maximum, each by a quarter.

Act_b (Activ space) grows from 0.21 to 0.2625 um, which the rule reader takes up to 0.265 um on the 5 nm grid. In a logic cell, every gap between neighbouring columns that holds a diffusion break in either row grows by the same 55 nm, and each of the two side margins (half of Act_b, rounded up to the grid) grows from 0.105 to 0.135 um. A fill cell has no diffusion, and the TAP's ties keep NW_e1 from its edges, so neither moves. The height is set by the track count and does not move. The hand calculation for XOR2_X1, whose placement has one break gap, is

    5.170 um + 1 x 0.055 um + 2 x 0.030 um = 5.285 um, which rounds up to 12 sites of 0.48 um (11 before).

`python -m olhvsynth.studies.rule_change widths` builds every cell with the kit's table and with the copy and fails on any width (in nm and in sites) or height that differs from the hand calculation. In the run of `make rule-change JOBS=4` on the code of commit ad95dbf, held to four cores, every cell matched:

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

The library built with the grown Act_b then goes through the kit's decks run on the same copy (`python -m olhvsynth.studies.rule_decks library`), each cell placed between two of its own TAPs as signoff places row cells. The main deck reads its rule values as `tech_rules.merge(default_rules)`, so the kit's default table wins over a given copy. The study therefore sets `drc_json_default` to the copy, so that the copy is the table that wins, and `drc_json` to a second, identical copy, because the deck skips `drc_json` when it names the same file as the default and would then warn that every rule fell back on the defaults. The run fails unless the log names exactly those two files, on the deck's fallback warning, and when the loaded table differs from the kit's in anything but the changed key. The extra deck, which does not read the table, runs as the kit gives it. In the same run all 16 deck runs were clean, and the main deck read Act_b as 0.2625 um.

LU_a (latch-up distance, a maximum) shortens from 20 to 15 um. The TAP pitch is twice the shorter of LU_a and LU_b less the TAP width, rounded down to sites, so it falls from 37.92 to 27.84 um. The same netlist is routed again with that pitch (`make block` with the copy), and `python -m olhvsynth.studies.rule_change taps` compares each row's TAPs with the fewest that the pitch allows, one at each end and none further apart than the pitch. It fails on a row with fewer, and unless the whole block takes more TAPs than before. In the same run the block took 63 TAPs instead of 56, with the widest distance 26.88 um against the pitch of 27.84 um. For a row of 81.60 um the fewest TAPs are 4 at either pitch, so the rise comes from the flow's staggered placement: rows 0 and 12 went from 6 to 7 TAPs and the even inner rows from 4 to 5.

## Control

A deck that never read the changed value would pass every layout, so the study also checks that the kit's layout fails against a grown rule that it meets exactly (`python -m olhvsynth.studies.rule_decks control`). DFFR_X1 meets Act_b exactly at its breaks. With Act_b grown by one grid step (0.215 um) the main deck reported 6 Act.b violations on the kit-built DFFR_X1, and none at the kit's 0.21 um. Gat_b1 (the space of 3.3 V gates) is written as a number in the extra deck, so the study edits a copy of that deck by command and shows the changed line:

    line 1731: GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.25.um, consider_intersecting_edges: false, polygon_output: true)
    now:       GP_mosHV_Gat_b1 = GP_mosHV.ext_space(0.3.um, consider_intersecting_edges: false, polygon_output: true)

MAJ3_X1 gave one Gat.b1 violation in that copy and none in the kit's deck. The extra deck lines of NW_c1, TGO_c and pSD_i1 are also known to the study, but only Gat_b1 has been run. `tests/test_rule_decks.py` checks that the control fails when the grown value is not loaded, which is the case when `drc_json_default` is left at the kit's table.

## Following every rule

A build from a changed table must succeed, or stop with an error that names the rule. Three changes came out of the first tries.

- Contact rows. A contact used to stand only on a Metal1 track row (every 0.42 um), so a change of Cnt_a, Cnt_c, Gat_b or Gat_c by a third could leave a narrow diffusion with no track inside its contact window, and the build stopped with "no Metal1 row crosses a contact". Such a window now gets a row of its own at its point nearest a track, and the routing grid holds that row as well. Pins still cover whole track rows.
- Narrow fingers at the rail. A narrow finger sits at the rail side of its row. Where its contact would then bring Metal1 within M1_b of the rail, the finger moves away from the rail just far enough.
- Widths drawn about a grid point. A wire, contact or via is drawn about its track and a rail about the cell edge, so their widths (M1_a, Mn_a, V1_a, Cnt_a and M1_e_w) take an even number of grid steps. A minimum rounds up to one and a maximum down, and an exact width of an odd number of steps (Cnt_a at 0.215 um, for example) stops the build with a message that names the rule.

With these, tries on the eight cells on the code of commit ad95dbf, with a scratch script that was not kept, gave the following. Cnt_a at 0.20 um built every cell. Cnt_c at 0.05 um, Gat_b at 0.135 um and Gat_c at 0.24 um moved the contact rows as intended, and INV_X1, BUF_X2 and XOR2_X1 built with contacts off the tracks, but DFFR_X1 stopped in each case with a net that could not be routed.

## Listed misses

These stand open in `signoff/pending` under `project:study:rule_change` until each is built and clean against its decks, or stops with a named reason.

| Change | What happens | Reason |
|---|---|---|
| Cnt_c 0.05 um, Gat_b 0.135 um, Gat_c 0.24 um | DFFR_X1 stops: a net cannot be routed | the 14-track row leaves DFFR_X1 no spare track once the contact rows move, and the router does not widen a cell it cannot route |
| Act_a, Gat_a3, Gat_a4 grown by a third | stops, naming the rule and the device (for example "MN0 length 0.45 um is below Gat_a3 (0.6 um)") | the netlists' widths and lengths are below the grown minimum, so the netlists must be sized again; the template is not at fault |
| Act_b, Cnt_f and M1_a in either direction, Gat_b1, M1_c1, V1_a and V1_c1 grown | the layout case C20_FA_MAJ3 stops: a net cannot be routed | the largest placer benchmark netlist routes in two of its eight placements with the kit's values; this was seen before the contact-row change and was not tried again after it |
| M1_b, V1_a and V1_c1 grown by a third | DFFR_X1 stops: a net cannot be routed | as for Cnt_c; V1_a grown by a third is 0.255 um on the grid, an odd number of steps, which now stops the build with a named error instead |
| NW_c1 grown by a third | MAJ3_X1 stops at the placer's count limit | not looked into |
| every key in both directions | the library and the layout cases are not yet swept by a make target, and no deck has been run on a swept library | the sweep above was a scratch survey on the code of commit 7c0ae17, before the contact-row change |

The survey built the eight cells and the layout cases for every key of the rule reader's list, grown by a third and shrunk by a quarter, on three cores with a scratch script that was not kept. The rows above that name a change by a third, and those of C20_FA_MAJ3, come from it. Its runs of the pSD, TGO and LU keys had not all ended when this was written.
