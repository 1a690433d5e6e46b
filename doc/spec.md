# olhv library specification

olhv is a library of 3.3 V row cells for IHP SG13G2, built from `sg13_hv_nmos` and `sg13_hv_pmos` devices by olhvsynth. It serves control logic beside the I/O ring (parity, CRC, small counters). It has its own site and does not abut `sg13g2_stdcell`. The corners are locked in `signoff/olhv.limits.toml`:

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt | tt | 3.3 V | 25 C |
| ss | ss | 3.0 V | 125 C |
| ff | ff | 3.6 V | -40 C |

Only `signoff run signoff/olhv.toml` ending in SIGNOFF PASS counts as signed off.

## Row template

Every number below is computed by `olhvsynth/template.py` from the kit's rule table (`sg13g2_tech_default.json`), the kit's technology LEF and the choices in `template/olhv.toml`. The test `tests/test_template.py` repeats the height budget as a hand calculation. Heights are measured from the VSS rail edge (y = 0) of an unflipped row.

| Item | Value | Rule or source |
|---|---|---|
| Site | `olhv_site`, 0.48 um wide, CLASS CORE, SYMMETRY Y | Metal2 PITCH of the technology LEF |
| Height | 5.88 um, 14 Metal1 tracks | 14 x Metal1 PITCH (0.42 um); 12 tracks cannot hold DFFR_X1 (Track demand below) |
| Metal1 track rows | y = 0.42 k; rows 0 and 14 are the rail centres | technology LEF |
| Metal2 tracks | x = 0.24 + 0.48 k, through the middle of each site | template setting |
| Rails | Metal1, 0.30 um wide, centred on y = 0 (VSS) and y = 5.88 (VDD) | `M1_e_w`: the widest line that keeps the 0.18 um spacing (M1.e applies above it) |
| NMOS gate length | 0.45 um | `Gat_a3` |
| PMOS gate length | 0.40 um | `Gat_a4` |
| End cap at each rail | 0.27 um from the rail edge to the diffusion | `Gat_b` / 2 + `Gat_c`: the flipped row mirrors the gate end caps |
| NMOS diffusion row | y = 0.27 to 1.83 um (1.56 um) | template setting `nmos_row`, the middle of the range that gives DFFR_X1 two Metal1 rows over NMOS |
| N to P gap | 1.24 um | `NW_d1` + `NW_c1` |
| PMOS diffusion row | y = 3.07 to 5.61 um (2.54 um) | the rest of the 4.10 um budget |
| NWell | y = 2.45 to 6.23 um, full width, 0.35 um past the VDD edge | `NW_c1` below the PMOS row and `NW_c1` minus the end cap above it |
| pSD | y = 2.67 to 6.01 um, full width, 0.13 um past the VDD edge | `pSD_i1` from the PMOS gates, at least `pSD_j1` (0.40 um) from the NMOS gates |
| ThickGateOx | y = -0.07 to 5.95 um, full width | `TGO_c` minus the end cap past both rail edges |
| Gate contacts | on the Metal1 row at y = 2.10 or 2.52 um in the gap, 2.10 um where the router has the choice | the rows that keep `Cnt_e` from both diffusions |
| Second gate contact of a split column (not drawn yet) | y = 2.58 um, for the PMOS gate, under a lying pad joined to the row at 2.52 um | 0.48 um above the first: `Cnt_a` + 2 `Cnt_d` + `Gat_b` between the poly pads |
| Contacted gate pitch | 0.83 um | longest gate in the column + 2 `Cnt_f` + `Cnt_a` |
| Uncontacted gate pitch | 0.70 um | longest gate in the column + `Gat_b1` |
| Side margin of diffusion | 0.105 um | `Act_b` / 2 |
| Pins | Metal1 under a Metal2 track, 0.29 um wide, over 2 Metal1 rows from y = 0.84 up to 5.04 um, placed by the router | a Via1 landing: `V1_a` + 2 `V1_c1` wide, `V1_a` + 2 `V1_c` beyond each row; the rows next to the rails hold no Via1 landing |
| Contact pads | Metal1 of 0.16 by 0.26 um, upright, and lying down (0.26 by 0.16 um) on the rows at y = 0.42 and 5.46 um | `M1_c1` end caps; an upright pad on the row next to a rail would end 0.14 um from it, below `M1_b` |
| Contact rows | contacts sit on the Metal1 rows, 0.42 um apart, wherever they keep `Cnt_c` inside the node's diffusion | the NMOS row's edges lie 0.15 um outside the rows at 0.42 and 1.68 um, the PMOS row's outside 3.36 and 5.46 um: `Cnt_a` / 2 + `Cnt_c` |
| Narrowest finger | 0.15 um | `Act_a`; the reader refuses a finger one grid step below it |
| Diffusion step | where neighbouring fingers differ in width, at least 0.30 um between their gates; the wider finger's diffusion ends 0.07 um short of the other gate | `Act_c` past the wider finger's gate plus `Gat_d` |
| Narrow finger contacts | below 0.30 um, the diffusion widens to a 0.30 um landing from the rail side, and the contact sits 0.14 um from the gate | `Cnt_a` + 2 `Cnt_c`; `Gat_d` + `Cnt_c` instead of `Cnt_f`, as the kit's own narrow devices are drawn |

Every signal source or drain node gets one contact, on the row nearest the gap that its diffusion holds, so that the Metal1 rows over the rest of the diffusion stay free for tracks. A supply node gets its first contact on the row at the rail side and then, once the cell is routed and its pins are placed, one more on each row away from the rail for as long as no Metal1 of another net comes within `M1_b`. A tie fills its diffusion in the same way. This is the policy that the track count assumed.

A column with a narrow finger of either type keeps 0.14 um from the gate to its contacts on both types, so the N and P contacts of one net stay at one x.

A column's pitch uses the longest gate in it, whichever type that is, and never assumes that the NMOS rule is the larger. Where P and N share a column, the GatPoly line narrows to the shorter gate in the gap, `Gat_d` from that gate's diffusion, so the longer gate keeps its full width well past `Gat_c`. With the template's lengths that is `Gat_d` below the PMOS diffusion. A gate length of an odd number of grid steps (0.455 um) keeps its centre, and so its gate contact, on the grid, and its left half takes the odd step.

The row is drawn so that a cell placed alone between two taps, with nothing above or below it, meets every enclosure within its own drawing. That is why NWell, pSD and ThickGateOx overhang the rail edges. In a block the overhangs of flipped rows overlap and merge.

## Track demand

The height was fixed by counting the horizontal Metal1 that MAJ3_X1, FA_X1 and DFFR_X1 need in their shared gate orders against the Metal1 rows that the row leaves free, over each diffusion and in the gap (`doc/studies/track_demand.md`). One contact row per source or drain group is assumed, supply contacts at the rail side and all others at the gap side.

| Cell | Demand N / gap / P | 12 tracks, NMOS row 1.30 um (free 1 / 2 / 3) | 14 tracks, NMOS row 1.56 um (free 2 / 2 / 4) |
|---|---|---|---|
| MAJ3_X1 | 2 / 1 / 2 or 1 / 1 / 3 | fits | fits |
| FA_X1 | 2 / 2 / 2 or 1 / 2 / 3 | fits, no spare row | fits |
| DFFR_X1 | 2 / 2 / 4 | does not fit | fits, no spare row |

DFFR_X1 fits 12 tracks with neither NMOS row that was tried (1.30 and 1.53 um), so the row has 14 tracks, and the NMOS row grows to 1.56 um so that its clock nets get two rows over the NMOS diffusion. The count is a necessary condition, not a routing. It assumes that every finger fills its row. A narrower finger sits at the rail side, so its gap-side contact lands inside the row and takes more rows. That can only raise the demand, so 12 tracks stay ruled out, but DFFR_X1 and FA_X1 fit 14 tracks only if their fingers fill the rows or the count, run again with their own spans, says so (`track_demand_widths`). The figures come from `.venv/bin/python -c 'import olhvsynth.tracks as t; print(t.report(t.study()))'` at commit 824c259 (the module is `olhvsynth.studies.tracks` since the code moved into folders), and `tests/test_tracks.py` fails if the template's own row stops holding any of the three cells.

## Tap policy

Row cells have no ties. `TAP` (4 sites, 1.92 um) holds an N+ tie in the NWell on the PMOS row and a P+ tie on the NMOS row, both under ThickGateOx and both strapped to their rails.

| Item | Value | Rule |
|---|---|---|
| N+ tie | x = 0.81 to 1.11 um, y = 3.07 to 5.61 um | `NW_e1` from every NWell edge, so the cell is 2 `NW_e1` + 0.30 um wide, rounded up to sites |
| pSD window around the N+ tie | 0.03 um past the tie on every side, y = 3.04 to 5.64 um, leaving 0.37 um of pSD at each end of the band | `pSD_d1`; a row whose band would leave less than `pSD_a` there stops the build, because a window through the band leaves slivers beside a staggered TAP |
| P+ tie | y = 0.20 to 1.83 um | `NW_f1` from the NWell; `TGO_a` inside the ThickGateOx overhang |
| pSD over the P+ tie | 0.03 um around it, from y = 0.155 um | `pSD_c1`; `pSD_b` / 2 from its mirror in the flipped row and `pSD_j1` from NMOS gates there |
| Tap distance | TAP at both row ends and at most every 37.92 um (start to start) | 2 x min(`LU_a`, `LU_b`) - the TAP width, down to whole sites |

A TAP at a row end also gives ThickGateOx its `TGO_a` extension past the last diffusion. Because the window closes inside the band, the pSD of a TAP and of the mirrored TAP in the next row merge whatever their offset, and staggered taps in a block leave no sliver.

## Netlist rules

Besides the unknown devices, off-grid sizes, short lengths, floating gates, missing ports and direct VDD to VSS shorts that it has always refused, the reader refuses the following, each with the cell, the device where there is one, and the file and line:

| Netlist | Why |
|---|---|
| a port named twice, ignoring case | signoff compares ports ignoring case, and the LEF would hold two identical pins |
| a device named twice, ignoring case | SPICE takes `MN0` and `mn0` as one instance |
| a finger (width over `ng`) narrower than `Act_a` | no legal diffusion is that narrow |
| a source or drain net that is no port, no gate and on no other device | its lone contact is dead metal below `M1_d` |
| two spellings of one net that differ only in case (`vss` and `VSS`) | SPICE and LVS take them as one net |

## Cells

| Cell | Function | Kind | Status |
|---|---|---|---|
| INV_X1 | Y = !A | static | drawn and characterised, 3 sites |
| INV_X4 | Y = !A | static | not built |
| BUF_X2 | Y = A | static, two stages | drawn and characterised, 7 sites |
| TIEHI, TIELO | Y = 1, Y = 0 | static | not built |
| TAP | well and substrate ties | no logic | drawn, in Liberty without arcs, 4 sites |
| FILL1, FILL4 | none | no logic | drawn, in Liberty without arcs, 1 and 4 sites |
| XOR2_X1 | Y = A ^ B | static, two stages | drawn and characterised, 11 sites |
| XNOR2_X1 | Y = !(A ^ B) | static, two stages | not built |
| MAJ3_X1 | Y = AB + AC + BC | mirror carry | drawn and characterised, 12 sites |
| FA_X1 | S = A ^ B ^ CI, CO = MAJ(A, B, CI) | mirror adder | not built |
| DOMCARRY_X1 | Y = MAJ(A, B, C) while CLK is high, 0 in precharge | domino | not built |
| DFFR_X1 | Q = D on the rising CLK, Q = 0 while RN is low | static register | drawn and characterised, 35 sites |

The widths above are those that `make cells` printed in the CI run on commit 8e8ba24: INV_X1 is 3 sites (1.44 um), TAP 4 sites (1.92 um), XOR2_X1 11 sites (5.28 um) and MAJ3_X1 12 sites (5.76 um), all 5.88 um high. Each of the three logic cells is as narrow as its width bound (`doc/studies/width_bound.md`). BUF_X2 (7 sites, 3.36 um, equal to its bound), FILL1 (1 site) and FILL4 (4 sites) came later, and `make cells` printed those widths in the run on commit 688f6bb.

DFFR_X1 joins the list because counters and CRC registers need a register, and none of the other cells stores a bit. Its clocked stages put CLK on the NMOS and the inverted clock on the PMOS of the same column, so placement needs split-gate columns, the settings need a state function, and the characteriser needs setup, hold, recovery and removal.

### XOR2_X1

XOR2_X1 is a NOR2 followed by an AOI21, Y = !(A B + N1) with N1 = !(A + B), in ten transistors and five gate columns. A static XOR needs the complement of its inputs somewhere. Inverting both inputs and using an AOI22 takes twelve transistors and six columns. A transmission-gate XOR takes fewer, but its output is not driven from the rails and its pass devices do not form the pull-up and pull-down graphs that the placer works on. The NOR2 form also loads each input with only two gate pairs.

The inner node is N1, the NOR2 output. It is drawn with three contacts: one on the NMOS diffusion between the NOR2's two parallel NMOS, one on the PMOS diffusion at the end of its series pair, and one gate contact on the AOI21's N1 column. The planted fault `xor_inner_contact` drops the NMOS one, which is the only path from those two drains to the rest of N1.

| Device | W (um) | Why |
|---|---|---|
| NOR2 NMOS (A, B) | 0.60 | single devices to VSS, as INV_X1 |
| NOR2 PMOS (A, B) | 2.54 | two in series; the full PMOS row, so that neither folds |
| AOI21 NMOS (A, B) | 1.20 | two in series, twice INV_X1's 0.60 |
| AOI21 NMOS (N1) | 0.60 | single device to VSS |
| AOI21 PMOS (A, B, N1) | 2.54 | two in series on every path; the full PMOS row |

Two 2.54 um PMOS in series pull up about as hard as one of 1.27 um, against INV_X1's 1.80 um, so the rising output is expected to be the slower edge. Folding each PMOS into two fingers would add columns to the cell. These sizes are a first choice that the characterised delays will show up, not a simulated optimum.

The PMOS graph has four nets of odd degree (VDD, N1, P2 and Y), so no common order of the gates can keep the PMOS diffusion in one strip, and the cell has one diffusion break.

### MAJ3_X1

MAJ3_X1 is a mirror carry, CN = !(A B + C (A + B)), followed by an inverter. The mirror pull-up has the same graph and gate labels as the pull-down, so every column holds an NMOS and a PMOS of one gate, and the cell places in six columns with no break. The stacks are two devices deep, so every NMOS of the carry is 1.20 um and every PMOS 2.54 um (the full row). The inverter is INV_X1's (0.60 and 1.80 um) and gives the cell its X1 drive.

### BUF_X2 sizing

BUF_X2 came with the routed block, because OpenROAD's resizer and clock tree step stop without a buffer in the library (RSZ-0022 and RSZ-0110). It is an INV_X1 followed by an inverter of twice its widths, so it has X2 drive and its input stage is INV_X1's. We chose the input stage with the fanout-of-4 testbench `benches/buf_sizing.sp` at tt (schematic, no extraction). Every stage of that bench is the same buffer, so a smaller input stage also lightens the load. The output stage stays at twice INV_X1, and the input stage is swept from Wn = 0.30 to 0.90 um with Wp at twice and three times Wn. The fastest mean delay, 159.5 ps at Wn = 0.75 um and Wp = 1.50 um, comes with edges 21% apart, as at every point with Wp twice Wn. INV_X1's sizes give tplh = 164.4 ps and tphl = 163.9 ps, 0.4% apart. Their mean is within 3% of the fastest point, and their slower edge is the fastest slower edge of the sweep. Wn = 0.50 um with Wp = 1.50 um would take 16% off the input capacitance (4.30 against 5.13 fF), but its mean of 165.4 ps is 3.7% above the fastest point and its edges are 2.4% apart. The figures come from `ngspice -b buf_sizing.sp` run as `benches/README.md` describes, on the deck as committed in 4d77de1.

| Device | W (um) | Why |
|---|---|---|
| Input NMOS (A) | 0.60 | INV_X1's width, the fastest balanced point of the sweep |
| Input PMOS (A) | 1.80 | three times the NMOS as in INV_X1, so the edges agree within 0.4% |
| Output NMOS (AN) | 1.20, two fingers of 0.60 | twice INV_X1 for X2 drive, in two fingers like the PMOS |
| Output PMOS (AN) | 3.60, two fingers of 1.80 | twice INV_X1; one finger would not fit the 2.54 um PMOS row |

### FILL1 and FILL4

FILL1 (1 site, 0.48 um) and FILL4 (4 sites, 1.92 um) are built by olhvsynth from netlists without devices, with `kind = "fill"` and their width as `sites` in `cells/NAME.toml`. They hold the two Metal1 rails with their pins and the row's NWell, pSD and ThickGateOx bands over the whole width, with no diffusion or poly, so the bands run on unbroken through a row. Their LEF class is `CORE SPACER`, and Liberty gives them area, `dont_use` and the supply pins only. The synthesiser refuses a fill cell with a device, without `sites`, or with `sites` that is not a whole number of at least 1.

Alone, FILL1's NWell (0.48 um) is narrower than `NW_a` (0.62 um) and its ThickGateOx narrower than `TGO_f` (0.86 um). It is legal only between other cells, where both bands merge with the neighbours. A row always gives it neighbours, because TAP ends every row and the flow fills every gap, and signoff's drc judges it between taps.

### DFFR_X1

DFFR_X1 is a positive-edge master-slave register with an active-low asynchronous clear (RN) and one output (Q), in 30 transistors. CLK drives one inverter (CN), and a second inverter makes CP, so both latches switch on the cell's own clock phases. D enters through a NAND with RN (DN). The master is a transmission gate, open while CLK is low, into M, with an inverter to MB and a clocked inverter that closes the loop while CLK is high. The slave is a transmission gate, open while CLK is high, into S, with a NAND of S and RN to SB, a clocked inverter that closes its loop while CLK is low, and the output inverter (Q = !SB). A low RN forces DN high, pulls M high through MP8 (which has no clock), cuts the master feedback's pull-down (MN8) and forces SB high. Q therefore goes to 0 at either clock level and stays there while the clock runs (SQ3).

| Device | W (um) | Why |
|---|---|---|
| MN0, MP0 (CLK to CN) | 0.60, 1.80 | INV_X1's sizes, so the clock pin loads like an INV_X1 input |
| MN1, MP1 (CN to CP) | 0.60, 1.80 | as the first, so CN and CP switch in similar times |
| MN2, MN3 (input NAND, series) | 0.60 | kept from the draft, because the input NAND is off the CLK to Q path |
| MP2, MP3 (input NAND) | 1.20 | kept from the draft |
| MN4, MP4 (master transmission gate) | 0.60, 1.20 | the fastest CLK to Q of the sweep (0.30, 0.60 and 1.20 um) |
| MN5, MP5 (master inverter, M to MB) | 0.60, 1.20 | kept from the draft |
| MP6, MP7, MN6, MN7, MN8 (master feedback) | 0.15 | the narrowest diffusion (Act_a). It still holds M at every corner, and wider feedback disturbs M more and slows CLK to Q |
| MP8 (master clear) | 0.60 | clears M in 113 ps at ss. At 0.15 um a 0.4 ns clear with CLK high fails |
| MN9, MP9 (slave transmission gate) | 0.60, 1.20 | as the master's |
| MN10, MN11 (slave NAND, series) | 0.60 | keeps the two CLK to Q edges within 5% at every corner |
| MP10, MP11 (slave NAND) | 1.20 | kept from the draft |
| MP12, MP13, MN12, MN13 (slave feedback) | 0.15 | as the master feedback |
| MN14, MP14 (output inverter) | 0.60, 1.80 | INV_X1's sizes for X1 drive |

We sized the cell with `benches/dffr_sizing.sp` (schematic, no extraction). Its clock comes from an INV_X1 with a fanout of four, and Q drives four INV_X1 inputs. The bench sweeps the transmission gates, the clocked feedback and the slave NAND's NMOS at tt, ss and ff, with D switching in 20 ps during every hold phase. The clocked feedback is off while its transmission gate is on, so the gates never have to overwrite it except in the short overlap of CN and CP. A wider feedback device fights longer in that overlap, so CLK to Q grows with it. It also holds more charge at its inner node (N2, N3, N6 or N7), which is shared with M or S when the clock turns the device on, and we take that to be why the disturbance grows with the width too. Every width we tried held both latches, and the narrowest held them best, so the feedback is 0.15 um. A slave NAND with 1.20 um NMOS gains 9 ps on the mean at tt but puts the edges 14% apart. The figures at the chosen point are:

| Corner | CLK to Q, Q rising (ps) | CLK to Q, Q falling (ps) | Mean (ps) | Largest disturbance of M or S (mV) |
|---|---|---|---|---|
| tt, 3.3 V, 25 C | 408.2 | 397.7 | 403.0 | 63 |
| ss, 3.0 V, 125 C | 620.9 | 593.8 | 607.4 | 54 |
| ff, 3.6 V, -40 C | 295.1 | 295.8 | 295.4 | 71 |

| Clocked feedback W (um) | Mean CLK to Q at tt (ps) | Mean CLK to Q at ss (ps) | Largest disturbance, any corner (mV) |
|---|---|---|---|
| 0.15 | 403.0 | 607.4 | 71 |
| 0.30 | 419.2 | 631.5 | 113 |
| 0.60 | 450.6 | 678.6 | 223 |

Both tables are for transmission gates of 0.60 um and a slave NAND of 0.60 um. With transmission gates of 0.30 and 1.20 um, the mean CLK to Q is 405.8 and 420.5 ps at tt and 612.9 and 632.8 ps at ss. The same bench sweeps MP8 with CLK high and a clear of 0.4 ns. At ss, M reaches half swing 405, 212 and 113 ps after RN falls with MP8 at 0.15, 0.30 and 0.60 um. At 0.15 um the pulse ends first, and Q returns to 2.65 V. MP8 adds drain capacitance only to M, which has settled before the rising clock edge.

The figures come from `ngspice -b dffr_sizing.sp` at each corner, run as `benches/README.md` describes, on the deck as committed in ce45f43.

A low RN with D = 1 and a running clock must hold Q below 10% of VDD at tt, ss and ff. The bench `benches/dffr_reset.sp` checks this with ten clock cycles and 5 fF on Q, and signoff judges it as the row `dffr_reset_q`. On the extracted netlist, Q stays within 1.6 mV of 0 V (0.049% of VDD at tt, 0.054% at ss, 0.039% at ff). The figures come from `signoff run signoff/olhv.toml --only spec` on ce45f43.

DFFR_X1 is 35 sites (16.80 um) against a width bound of 33. The bound counts the breaks that the placer's pairing of same-gate fingers forces, and the two sites over it come from gaps that no order can leave without a contact and from the 0.15 um feedback fingers, which keep their contacts further from the gate (`doc/studies/width_bound.md`). The placer does not draw split columns (an NMOS and a PMOS of the two clock phases in one column). They would fit in the N to P gap and could save up to four sites, but they need a wider stage search and a second gate contact row in the router.

### INV_X1 sizing

INV_X1 uses Wn = 0.60 um and Wp = 1.80 um, one finger each. In the fanout-of-4 testbench `benches/inv_sizing.sp` at tt (schematic, no extraction), that point gives tplh = 163.8 ps and tphl = 161.7 ps, so rise and fall agree within 1.3%. The FO4 delay moves only from 151 to 166 ps over the whole sweep (Wn 0.60 to 0.90 um, Wp 1.20 to 1.96 um), so a larger X1 would mostly add input capacitance, and the smallest balanced point is X1. The sweep was run when the PMOS row was 1.96 um, which is why it stops there. The PMOS row is now 2.54 um, and both widths still fit in one finger. The figures come from `ngspice -b inv_sizing.sp` run as `benches/README.md` describes, on the deck as committed in 97236eb. As a second simulation of the same figure, `benches/inv_fo4_extracted.sp` runs the same bench with every inverter replaced by the netlist that `signoff extract` writes for the drawn INV_X1 (5.88 um row). Run on commit 2d9aaa3 as `benches/README.md` describes, it gave tplh = 145.2 ps and tphl = 150.6 ps, 11% and 7% below the schematic figures, and in both runs the two edges lie within 4% of each other. The extracted cell is faster because that netlist sets `pre_layout=0`, which takes a third of the gate capacitance out of the device model, while the extraction puts back only wiring (Timing views, Netlist). The timing views therefore rest on a netlist with the model's own capacitance back, in which the same bench gives 197.0 and 197.7 ps.

## Dynamic cells

DOMCARRY_X1 precharges while CLK is low (`precharge = "!CLK"`) and evaluates while CLK is high. Its inputs may rise at most once during evaluation and must never fall while CLK is high, because nothing recharges the dynamic node until CLK falls. The views must enforce both halves of that rule:

- A falling input while CLK is high is a violation in Liberty and in the Verilog model, over the whole high phase and not only near an edge. With a 20 ns clock high from 0 to 10 ns and A launched by the rising edge, A = B = 1 and C = 0 at 0 ns and A falling at 1 ns must be flagged, although ordinary setup to the next rising edge and hold to the previous falling edge both pass.
- A rising input during evaluation is a timed arc, with a setup of the rising input to the falling CLK.
- The charge-sharing bench drives the sequence that a chained domino stage produces: one cycle with A = B = 1 and C = 0 (the node below C discharges), then A = B = 0 with C rising during evaluation. Y must stay low.
- The leakage bench runs with CLK stopped high, at the three corners and at ff, 3.6 V, 125 C. Either a keeper holds the node indefinitely, or the datasheet states a longest CLK-high time and the bench measures the margin at that time.

## Timing views

The Liberty files `lib/olhv_tt_3p3V_25C.lib`, `lib/olhv_ss_3p0V_125C.lib` and `lib/olhv_ff_3p6V_m40C.lib` come from ngspice runs of each cell's extracted netlist at the three corners, with the kit's `cornerMOShv` models. `make lib` extracts the cells, runs `python -m olhvsynth.characterise` and writes the Verilog models from the tt Liberty, and `make` copies both views into `lib/` and `verilog/`. The sign-off judges the committed copies and compares them with the ones just built.

For every arc, the characteriser writes a `when` arc for each sensitising side state, for unate cells too, and a default arc with the slowest of them. Minimum-delay analysis then sees the fastest state and maximum-delay analysis the slowest. In MAJ3_X1, A to Y is sensitised by B = 1, C = 0 and by B = 0, C = 1, which use different stacks. FA_X1's carry and sum are the same. A side state sensitises an arc when the output differs for the two levels of the switching input, and the arc is positive or negative unate under that state. The default arc takes, entry by entry, the largest delay and the largest transition over the states, and it is non-unate where the states disagree (XOR2_X1).

The unit of simulation is an event: one input switching under one state of the other inputs. An event that switches two outputs (the sum and carry of FA_X1 under B != CI) is run once with both outputs loaded, and it gives an arc to each. Its internal energy is written once, under the first of its outputs in port order, so that a tool that adds up the output pins counts it once. There is no default internal power group.

The characteriser refuses a cell with a bidirectional signal pin and a cell with an input that switches no output in any state, before any run.

### Tables and measurements

| Item | Value |
|---|---|
| Table axes | input transition 0.025, 0.1, 0.3, 0.9 and 2.5 ns by output load 0.002, 0.007, 0.02, 0.055 and 0.15 pF, every output loaded alike |
| Delay | from 50% of the input swing to 50% of the output swing |
| Transition | 20% to 80% of the swing, `slew_derate_from_library` 1 |
| Input waveform | a straight ramp whose full swing takes the transition over 0.6, stated in a comment at the head of each Liberty file |
| Largest time step | 10 ps in every deck |
| Load | an ideal capacitor from the output to VSS |
| Side inputs | held at VDD or VSS by ideal sources |
| Internal energy | charge from VDD over the edge's window times VDD, less the leakage of the state after the edge over the window, less C V^2 of each load that the edge charges |
| Pin capacitance | charge that the input source delivers over the edge's window over VDD, at 0.3 ns and 0.02 pF, the largest over the side states; `capacitance` is the larger of rise and fall |
| Leakage | VDD times the supply current at the operating point of each input state; `cell_leakage_power` is the mean of the states, and a cell without inputs has only that |
| `max_transition` | on every input, the largest transition of the tables (2.5 ns) |
| `max_capacitance` | on every output, the largest load of the tables (0.15 pF) |

Each run of a deck drives both edges of the switching input: it rises at 0.1 ns and falls one window later. A window lasts the ramp plus 3 ns plus 50 ns for each pF of load, and the output must lie within 1% of the swing from its rail at the end of it, or the run stops. The charges are integrated by the simulator itself on 1 pF capacitors fed by current-controlled sources, with the same steps and formula as the load, so the load's C V^2 cancels. Integrating the saved supply current afterwards differed from it by up to 0.5 fJ at the fastest edges of INV_X1 at tt (about 4% of its internal energy there), in a comparison on the deck of commit da70ec8 with a scratch script that was not kept. Where that difference comes from was not worked out. The supply current at the last sample of a run rings after the simulator's short final step, so the leakage that comes off the energy is taken from the operating points and not from the end of the window.

One deck holds one event, and runs its 25 table points one after the other with `alterparam`. Every deck has one thread and the fixed seed of `template/timing.toml`, runs in a folder of its own under `build/characterise/CORNER/CELL/`, and is one job of a pool that has as many workers as the machine has cores. A run whose output holds an error, a warning or a failure (apart from the lines that echo the deck's title), which does not finish, or whose waveform or leakage line cannot be read stops the pool and the characterisation, with the deck named. An output that the event should not move must hold within the same 1%.

The limits `max_transition` and `max_capacitance` state the range that the tables cover. A net outside them is a violation in static timing rather than an extrapolation. A cell that drives its `max_capacitance` must stay within `max_transition`, so that the next cell's tables cover its input, and `tests/test_lib_views.py` checks that in every committed Liberty (the largest in the Liberty of commit cfbe908 is XOR2_X1's rise at ss, 2.02 ns).

### Registers

A register's settings give its state function in Liberty's terms (`cells/DFFR_X1.toml`): the state variables (`IQ`, `IQN`), the next state (`D`), the clock (`CLK`), the clear (`!RN`) and each output's function of the state (`Q = "IQ"`). The reader refuses a state table with a missing or unknown key, a clock that is not one input, a next state or clear that names an output, a state variable, an unknown pin or the clock, and an output that names an unknown state variable (`tests/test_state_reader.py`, with its cases in `tests/cases/register/`). The Liberty gets an `ff` group, `clock : true` on CLK and the arcs and constraints below. Each of them runs at tt, ss and ff with the same decks, thresholds, waveform and largest step as the logic cells.

| Entry | How it is measured |
|---|---|
| CLK to Q (`rising_edge`) | one deck a CLK slew, its five loads by `alterparam`; CLK rises with D at 1 and then at 0, giving the rise and fall tables and their energy |
| RN to Q (`clear`) | RN falls with CLK held low and then held high, and the slower of the two is kept entry by entry |
| Setup and hold of D (`setup_rising`, `hold_rising`) | a search for each D edge, 3 by 3 tables at 0.025, 0.3 and 2.5 ns of D slew and CLK slew |
| Recovery and removal of RN | the same search with RN rising against CLK rising |
| `min_pulse_width_high` and `_low` of CLK, `_low` of RN | the same search on the width of a pulse with 0.025 ns edges; RN's pulse is searched with CLK held low and with CLK held high, each judged against the RN to Q delay at that clock level, and the longer is kept |
| Pin capacitance and energy of D, CLK and RN | from the same decks, as for the logic cells |
| Leakage | 12 states of D, CLK, RN and the stored Q; a short transient stores each state, and the operating point starts from its last voltages, with Q checked to still hold |

A constraint is a bisection on the time between the two edges. Every trial is one ngspice run in its own folder with 0.02 pF on Q. A trial passes when Q's last crossing of half the swing into its final level comes within 1.1 times the settled delay of the same arc in the delay tables (CLK to Q or RN to Q at the trial's CLK slew and 0.02 pF) and ends within 1% of its rail. A trial whose Q never crosses half the swing fails, and for removal a trial passes when Q never crosses. A stored level that is wrong before the trial, or a waveform that cannot be read, stops the characterisation rather than counting as a fail. The first point of each table and the pulse widths bisect -2 to 2 ns (0.02 to 2 ns for a pulse) in 10 steps, because they have no neighbour. Every other point starts from the value of a neighbour found before it plus and minus 0.4 ns and takes 7 steps. A bracket that misses the boundary is followed by the next one out, twice as wide, at most 4 times, and then the characterisation stops. Each widening adds a step, so the last step keeps the size of the first bracket's. The stated value is the last trial that passed, never padded. The settings are in the `[constraints]` section of `template/timing.toml`.

At tt, in the run on commit d7c8ee5, the tables give (ns, rows by D or RN slew 0.025, 0.3 and 2.5 ns, columns by CLK slew in the same steps):

| Constraint | Values |
|---|---|
| Setup, D rising | 0.195, 0.145, -0.042; 0.264, 0.208, 0.020; 0.595, 0.527, 0.314 |
| Setup, D falling | 0.090, 0.021, -0.260; 0.177, 0.102, -0.179; 0.534, 0.465, 0.184 |
| Hold, D rising | -0.094, -0.050, 0.125; -0.156, -0.106, 0.069; -0.356, -0.325, -0.206 |
| Hold, D falling | 0.012, 0.087, 0.362; -0.070, 0.005, 0.287; -0.345, -0.282, -0.001 |
| Recovery | 0.223, 0.173, -0.027; 0.260, 0.204, 0.010; 0.641, 0.560, 0.360 |
| Removal | -0.180, -0.130, 0.064; -0.217, -0.167, 0.020; -0.530, -0.480, -0.317 |

Removal is negative, as the plan's review expected (SQ2). In the run of `make` on commit c8fde35, the least pulse widths at tt are 0.244 ns for CLK high, 0.210 ns for CLK low and 0.208 ns for RN low.

The clear pulse needs longer with CLK high at every corner. The master's transmission gate is closed then, so MP8 alone pulls M high, and the pulse must last until M has flipped and MB and S have followed. After a shorter pulse the master's feedback pulls M back to 0, and Q, which had fallen part way, returns to 1. In the same run, the two searches of RN's pulse gave:

| Corner | RN low, CLK low (ns) | RN low, CLK high (ns) |
|---|---|---|
| tt | 0.168 | 0.208 |
| ss | 0.257 | 0.320 |
| ff | 0.119 | 0.153 |

As a hand check of the search, `benches/dffr_setup_sweep.py` writes the characteriser's own setup trial (D rising, both slews 0.025 ns, tt) at fixed D to CLK times and times CLK to Q with ngspice's `meas`. The limit is 1.1 times the table's 534.3 ps, 587.7 ps. The sweep gave 588.2 ps at 194 ps and 585.1 ps at 196 ps, so the boundary lies between them, and the Liberty states 195.3 ps. The figures come from `.venv/bin/python benches/dffr_setup_sweep.py 186 204 2` after `make lib` on commit ce45f43.

Between the table's slew points, a tool interpolates, and for hold and removal the interpolation is still on the optimistic side. At tt with D or RN at 0.025 ns and CLK at 0.9 ns, bisections of the characteriser's own trials in 10 steps gave a hold of D falling of 0.190 ns where the 3 by 3 table gives 0.162 ns, a hold of D rising of 0.012 against -0.002 ns and a removal of -0.069 against -0.077 ns. The two-point tables were 0.054, 0.029 and 0.024 ns off there. Setup stays on the safe side. These bisections ran in a copy of the working tree that became commit d7c8ee5, with a scratch script that was not kept. A fourth slew point (0.9 ns) would take about 70% more trials, so the gap stays open in `signoff/pending` as the figure `register_constraint_interpolation`.

Signoff's arcs check simulates the register's delays and its setup, hold, recovery and removal, but notes that it does not simulate the pulse widths or the energy of RN. `benches/dffr_second_opinion.sp` checks those against the tt Liberty (`tests/test_dffr_second_opinion.py`).

A run folder whose last run finished cleanly keeps its results while its deck, the files it includes, the kit's ngspice start-up file and model files and the simulator's version stay the same (a hash of all of them in `run.key`), and `make lib` no longer empties `build/characterise`. A missing kit file fails. Signoff builds each fault in a copy of the project with one worker, and the fault `side_state_fastest` builds the whole library again. With the register and one worker, that build was still running 13 minutes after it started, on the commit before this change, when it was stopped. Its copy now runs only the decks that the patch changes, which are none.

### Verilog models

`verilog/NAME.v` holds a continuous assignment of the Liberty function and a specify block. Each path delay is the `cell_rise` and `cell_fall` entry at 0.3 ns and 0.02 pF of the tt Liberty (the middle of both axes), in whole ps under a 1 ps timescale. A side state becomes a conditional path with its `sdf_cond`. The conditional paths cover every state in which the input switches the output, so the default arc of such an input has no path of its own (Yosys's `read_verilog -specify` refuses `ifnone`), and an input without side states has a plain path. Icarus Verilog and Yosys, with and without `-specify`, read every model.

A register's model is an edge-triggered process with the same clear (`always @(posedge CLK or negedge RN)`), with the paths `(posedge CLK => (Q : D))` and `(negedge RN => (Q : 1'b0))` from the same table entries. Its `$setuphold` and `$recrem` checks take the largest entry of each constraint table, in whole ps rounded down, because signoff requires every limit of a model to lie inside its table's range. A limit can therefore be up to 1 ps less strict than the Liberty (setup of D falling, 0.5336 ns, becomes 533 ps). The `$width` checks stand inside `` `ifndef YOSYS``, because Yosys refuses `$width`, and no check has a notifier, which Yosys also refuses. Icarus Verilog reads the checks and warns that it does not run them.

### Netlist

The sign-off simulates the netlist given by `extracted` in `signoff/olhv.toml`, and the Liberty must agree with it within 5%. That netlist is `build/netlists/NAME.spice`, which is the netlist of `signoff extract` with `pre_layout=1` on every device (`olhvsynth/characterise/prelayout.py`). `signoff extract` writes `pre_layout=0`, which takes the device model's own estimate of gate overlap, fringe and charge length out, on the assumption that the extraction supplies it. Magic's extraction for the kit extracts wiring only and leaves device capacitance to the models, so with `pre_layout=0` that part is missing.

The fanout-of-4 bench `benches/fo4_prelayout_split.sp` splits the difference at tt. The figures come from `ngspice -b fo4_prelayout_split.sp` run as `benches/README.md` describes, on commit da70ec8.

| Variant | `pre_layout` | Wiring capacitors | tplh (ps) | tphl (ps) | Input capacitance (fF) |
|---|---|---|---|---|---|
| schematic | 1 | no | 163.8 | 161.7 | 5.11 |
| schematic | 0 | no | 110.2 | 112.7 | 3.46 |
| schematic with the extracted junction areas | 1 | no | 164.0 | 161.9 | 5.11 |
| extracted, as `signoff extract` writes it | 0 | yes | 143.4 | 148.7 | 4.53 |
| extracted without the wiring capacitors | 0 | no | 110.3 | 112.9 | 3.46 |
| extracted, as the timing views use it | 1 | yes | 197.0 | 197.7 | 6.18 |

`pre_layout=0` takes 1.65 fF (32%) from the input and 54 ps from the rising delay, most of it in the PMOS, whose charge length shrinks by 0.1 um. The wiring capacitors add back 1.06 fF and 33 ps, and the junction areas change nothing. The extracted wiring capacitance on A is mostly gate poly over field and Y's Metal1 over the poly, which is not the overlap or fringe that `pre_layout=0` removes. Only Magic's Metal1 over the gate is counted twice, 45 aF on INV_X1 (0.7% of its input capacitance), as the review of the characteriser measured by extracting the cell again without that Metal1. The extracted INV_X1 is 20% slower than its schematic in this bench, which is the sense that added wiring should give.

### Second opinion

`benches/inv_x1_second_opinion.sp` measures INV_X1 at tt with ngspice's own `meas` and `op`, at slew 0.3 ns and load 0.02 pF, and `tests/test_second_opinion.py` runs it on every `make check`. It shares the models and netlist with the characteriser but none of its measurement code. The hand figures take the gate capacitance from Cox (oxide thickness 7.43 nm NMOS and 6.95 nm PMOS in `sg13g2_moshv_parm.lib`) over W L, three overlap widths and the extracted wiring on A, and the delay from VDD / (2 Idsat) over the load plus the cell's own output capacitance, with the input ramp added in quadrature. The figures come from commit da70ec8.

| Figure | Liberty | `meas` | Hand |
|---|---|---|---|
| `cell_fall` | 215.2 ps | 215.2 ps | 232 ps |
| `cell_rise` | 188.6 ps | 188.6 ps | 217 ps |
| `fall_transition` | 184.4 ps | 184.4 ps | |
| `rise_transition` | 164.0 ps | 164.0 ps | |
| `rise_capacitance` of A | 6.190 fF | 6.189 fF | 7.37 fF |
| `leakage_power` when `!A` | 0.2401 pW | 0.2402 pW | |
| `leakage_power` when `A` | 1.489 pW | 1.489 pW | |

The `meas` figures agree within 0.1%, and the hand figures within 8% (fall delay), 15% (rise delay) and 19% (capacitance, which counts the whole channel as if it were always inverted). The test also checks that the other edge and the neighbouring table points lie outside its 3% and 5% bounds, so a swapped edge or index would fail. Leakage has no hand figure.

### Sign-off and time

In the sign-off run of `make check` on commit cfbe908, logic, liberty, arcs and rebuilt passed for INV_X1, XOR2_X1 and MAJ3_X1 at every corner (256 arc items), and TAP is in Liberty with its area and supply pins.

Characterising INV_X1, XOR2_X1, MAJ3_X1 and TAP at the three corners takes 33 event decks of 25 runs each, every run with two edges, and 42 operating points. On commit cfbe908 it took 122 s with two workers held to two cores (`taskset -c 6-7`) of an 8-core machine, while the CI run of the CI time section used five others, and on the code of commit da70ec8 it had taken 129 s alone and 40 s with eight workers, the two runs writing the same Liberty. The reviewer's mirror full adder probe (DR52) took 440 s on 2 cores in 18 decks for each corner, which are 12 events now. Scaled deck by deck, the combinational cells of the list (with XNOR2_X1, INV_X4, BUF_X2 and FA_X1) need about 8 minutes on 2 cores, against the plan's 10. DOMCARRY_X1's clock arcs and DFFR_X1's constraints come on top, and the plan gives the register 5 minutes of its own.

## Routing

The router works on a grid of the Metal1 rows (y = 0.42 to 5.46 um, the rows between the rails) and of columns at every gate centre, every contacted source or drain node and every Metal2 track. A track row whose wire would come within `M1_b` of a rail is left out. A diffusion or gate contact whose window holds no open track row gets a row of its own, at the point of its window nearest a track, which the grid holds as well (with the kit's values every track is open and every window holds one). Pins cover whole track rows only. A node of the grid holds Metal1 of one net. Horizontal Metal1 runs along the rows, vertical Metal1 along any column, and Metal2 runs vertically on the Metal2 tracks only, joined to Metal1 by a Via1 where its landing keeps `M1_b` from the rails. GatPoly is not routed: each column's line joins its NMOS and PMOS gates and carries one gate contact in the gap.

Each net has terminal groups, and a group is joined through any one of its nodes: the contact rows of a source or drain node, the two gate contact rows of a column, for VDD and VSS the row next to their rail, where a strap to the rail lands, and for every signal port its pin, which may stand on any Metal2 track over any two rows where a Via1 fits. Routing the pins with the nets lets a crowded cell trade a pin position against a track. The router is a negotiated-congestion (PathFinder) router with A* search. Every pass rips up and reroutes each net in a fixed order (VSS and VDD first, then the nets with most terminals, then by name). A node costs its wire length in nm, a Metal2 step four times its length and a Via1 8 um of Metal1, so Metal2 is taken only where Metal1 cannot get through. A node costs more for each other net that holds it or a node within spacing of it, and more again for each pass in which it stayed contested (the constants are given below). Two nets clash at a pair of nodes when the shapes that they draw there (a wire, a contact pad, a Via1 landing or a pin) would come closer than `M1_b`, or on Metal2 closer than `Mn_b`. A cell whose nets still clash after the last pass, or a net that cannot reach one of its terminals, stops the build with the cell and the net named, in the form "CELL: net NET cannot be routed, which stays too close to net OTHER at x = X um, y = Y um".

After routing, Metal1 of one net that comes within `M1_b` of itself is filled in and the supply contacts are filled as described above. A Metal1 piece below `M1_d` (a contact joined only to a Via1) grows from its longest edge on one side, up, down, right or left, the first way that keeps `M1_b` from everything else. A piece that still falls short, or Metal2 below `Mn_d`, stops the build. Metal2 inside a cell appears in its LEF as an obstruction.

The router's own constants (Metal2 four times the cost of Metal1, a Via1 worth 8 um of Metal1, 1.5 um for each crowding net growing by 40% a pass, 2 um of history a pass, 60 passes) were chosen from four settings of growth, history and passes, each tried on the first placement of every netlist of the placer benchmark, as the only one that routed all nineteen. That comparison ran on a working tree before commit 8e8ba24, with a scratch script that was not kept. The placer hands the router up to eight placements of the fewest breaks and sites, and the cell keeps the first of those whose routing takes the fewest Metal2 shapes, stopping at the first that takes none.

## Layout cases

Apart from the library, `make check` builds and judges a fixed set of layout cases with `signoff run signoff/cases.toml --only lock,drc,abutment,lvs,pex,lef`. The cases have no Verilog, Liberty or block, so the other checks do not apply to them and the run ends in SIGNOFF PARTIAL when everything passed.

| Case | What it holds |
|---|---|
| 30 inverters `INVW_Nnnnn_Pnnnn` | one finger each, at every width where the contact count changes (0.30 + 0.34 k um) and a grid step either side, at `Act_a` and one step above it, at 0.20 and 0.25 um, and at the full rows, for both types; and the three widths of DR16 |
| 3 cells `DUAL_Nnnnn_Nnnnn_Pnnnn_Pnnnn` | two inverters sharing their VSS and VDD contacts, with fingers of unequal width (narrow, wide and equal) either side of the shared nodes |
| 2 cells `DUAL_N0295_N0300_P0150_P2540`, `DUAL_N0640_N0155_P2000_P0250` | the same, with A's nearest tracks too close to Y1's contact column, so A and B compete for the free tracks |
| ODN_X1 | an open-drain NMOS of 0.60 um whose output contact lies on the row next to the VSS rail, below the lowest pin row |
| ODN2_X1, ODP2_X1 | open-drain stacks of two 0.64 um NMOS or PMOS in series, written for the pads of the first router, whose output column ended just inside a pad or between two pads |
| INVL_P0500 | a 0.50 um PMOS gate, longer than the NMOS gate, over a full PMOS row |
| INVL_ODD | gate lengths of 0.455 and 0.405 um, an odd number of grid steps, over 0.15 and 0.295 um fingers |
| INV_GATE_ON_VDD, INV_GATE_ON_VSS | ratioed inverters with one gate on a supply, whose gate contact the router joins to the rail |
| C04_AOI22, C10_MAJ3_AOI22, C12_CARRY2, C14_FA, C16_AOI22_X4, C20_FA_MAJ3 | netlists of the placer benchmark (below): several stages, lone and folded columns, cells that need Metal2, and the largest, 20 columns |
| TAP | the library's TAP |
| TAP_STAGGER | TAP and the TAP of the next row, mirrored about the shared VDD rail and one site over, as an array cell |

The inverters are written by `tests/cases/layout/generate.py`. In the CI run on commit 1408ee9 (`bash .ci/run`, which runs `make check`), all 50 cells passed drc, lvs, pex and lef, and abutment laid 500 of 4,851 side-by-side junctions without a violation.

## Routed block

The block shows that the cells place, route and abut in a real flow. `make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` (default `/opt/orfs/flow`) with the platform `platform/olhv` and the design `block/config.mk`, writes the flow's output to `build/block/flow.log`, and copies `6_final.odb`, `.gds`, `.def`, `.v` and `.spef` into `build/block/`. It then checks the taps of the routed DEF, and `make block-timing` times the routed block at ss and ff (Block timing). Signoff's check `routed` runs the kit's DRC and LVS on the GDS and checks that the block uses every row cell as now drawn. The flow's own `make lvs` does not work as installed and is not run.

### Platform

The platform reads the kit's files where they lie under `PDK_ROOT` and the flow's IHP SG13G2 layer RC from `$FLOW_HOME`, and copies none of them. A design's own values of the fill cells, the routing layers, the track, tap and power grid scripts and the pin layers are kept, and its `DONT_USE_CELLS` are added to the platform's (`tests/test_platform.py`).

| Item | Setting | Why |
|---|---|---|
| Technology LEF | `sg13g2_tech.lef` of the kit | layers, vias and routing rules as the kit gives them |
| Cells | `lef/*.lef` with `lef/olhv_site.lef`, `lib/` at tt, ss and ff, `build/gds/*.gds` | the committed views, which signoff's `rebuilt` holds equal to the build |
| Site | `olhv_site`, 0.48 by 5.88 um | the row template |
| Tracks | Metal1 every 0.42 um from y = 0, Metal2 every 0.48 um from x = 0.24 um; Metal3 to Metal5 on the same pitches, the horizontal ones offset by 0.21 um | the cells' Metal1 rows, and the Metal2 track through the middle of every site on which each pin takes its Via1 |
| Signal layers | Metal2 to Metal4 | Metal5 carries the power straps |
| Power grid | Metal1 followpins 0.30 um wide on every rail, Metal4 straps 1.2 um wide every 24 um, Metal5 straps 1.2 um wide every 23.52 um, pins on Metal5 | the followpins are as wide as the cells' rails (`M1_e_w`), and the straps join every rail of one supply |
| Taps | TAP at both ends of every row and between them | Tap policy |
| Fill | FILL4, then FILL1 | NWell, pSD and ThickGateOx run on through every gap |
| Buffer | BUF_X2 | the resizer and the clock tree step need one |
| Clock tree | BUF_X2 only (`CTS_BUF_LIST`), taken from the tt Liberty (`CTS_LIB_NAME`, which only names the library that holds it) | the only buffer, and an INV_X1 pair would be weaker than one BUF_X2 |
| Hold fixing | none; the design turns the repairs after the clock tree and global route off | hold is met without a hold buffer (Block timing) |
| Tie cells | none yet, so the flow's tie fanout repair is off | the block has no constant |
| Stream out | the kit's `sg13g2.lyt` and `sg13g2.map` | the kit's GDS layers |

TAP is the flow's endcap, so every row starts and ends with one. Between the ends, `tapcell` staggers neighbouring rows like a checkerboard and places the taps of one row up to twice its `-distance` apart. The platform therefore gives it half the TAP pitch. The pitch itself comes from `python -m olhvsynth.block.tap_pitch lef/TAP.lef` (37.92 um, Tap policy), and `make block RULES=FILE` takes it from a copy of the rule table, so a changed latch-up rule moves the block's taps too. In the built block, `tapcell` placed the taps of the inner rows 36.48 um apart (19 TAP widths). It treats the first and last rows as boundary rows and places their taps 17.28 um apart, so 4 of the block's 31 TAPs (45 um2, 2.8% of the cell area) are more than the pitch needs. Run on the platform as committed in 4d77de1 through `cut_rows` and `tapcell` for 1,315 floorplans (core widths from 4 to 130 um in 0.48 um steps, 1 to 5 rows, with a scratch script that was not kept), the tap check passed every one, with 36.48 um as the widest distance. `python -m olhvsynth.block.taps build/block/6_final.def` then checks every row of the routed block: a TAP at the row's start, a TAP that ends at the row's end, and no two TAPs of the row further apart than the pitch, start to start. A row that `cut_rows` split round a macro is judged by the TAPs within its own span. The check fails on a DEF that it cannot read in full.

The power grid needs a core of at least about 19.7 um by 4 rows. In the same sweep, `pdn.tcl` stopped on every narrower core (PDN-0185, no room for a Metal4 strap) and on every core of 1 to 3 rows up to 55.2 um wide (no room for a Metal5 strap), and `check_power_grid` passed for VDD and VSS on every core from 19.68 um and 4 rows up. Signoff's own tap rule belongs to its `--early` run, which refused this library's routed block ('takes a block's .odb, .def or synthesised .v file'), so this check is our own.

### Block

The block holds the logic that the 3.3 V control blocks need, as a structural netlist of our cells (`block/olhv_block.v`): a parity tree, a CRC-8 register with its update logic, a 4-bit counter with enable and a 4-bit adder. Both registers are clocked from `clk` and cleared from `rn`. The library has no NAND or NOR, so a synthesis tool could not map general logic onto it, and the flow skips synthesis (`SYNTH_NETLIST_FILES`).

| Part | Cells | Function | Cells on the longest path |
|---|---|---|---|
| Parity | 7 XOR2_X1, 1 INV_X1 | `parity_odd` is the XOR of the data byte, `parity_even` its inverse | 4 |
| CRC-8 register | 20 XOR2_X1, 8 DFFR_X1 | `crc` is the register, and `crc_next` the value that it takes at the next rising `clk` | CLK to Q and 5 XOR2_X1 |
| Counter | 4 XOR2_X1, 3 INV_X1, 3 MAJ3_X1, 4 DFFR_X1 | `count` adds 1 at each rising `clk` while `count_enable` is high, and wraps from 15 to 0 | CLK to Q, 4 XOR2_X1, 3 INV_X1 and 3 MAJ3_X1 |
| Adder | 8 XOR2_X1, 4 MAJ3_X1, 1 BUF_X2 | `sum` and `carry_out` of `a + b + carry_in`, ripple carry, with the carry out buffered for the wire that leaves the block | 5 |

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | both registers load on its rising edge |
| `rn` | input | 1 | low clears both registers at once, without the clock |
| `data` | input | 8 | byte for the parity and the CRC |
| `count_enable` | input | 1 | counter counts while high |
| `a`, `b` | input | 4 each | adder operands |
| `carry_in` | input | 1 | adder carry |
| `parity_odd`, `parity_even`, `carry_out` | output | 1 each | |
| `crc`, `crc_next` | output | 8 each | |
| `count`, `sum` | output | 4 each | |

The CRC is CRC-8/SMBUS: polynomial x^8 + x^2 + x + 1 (0x07), initial value 0x00, which is also the value after a clear, the data MSB first, no reflection of the input or the result, and no final XOR. Every rising `clk` shifts in the whole byte on `data`. The crc-catalog documentation (constant `CRC_8_SMBUS`), which follows the Catalogue of parametrised CRC algorithms, gives 0xF4 as its check value, the CRC of the nine ASCII bytes "123456789". With an 8-bit register and a whole byte a clock, `crc_next` depends only on `crc ^ data`, so the netlist mixes the eight bits first and builds the polynomial's network on that mix.

The library has no AND gate and no tie cell yet. Each carry of the counter is the AND of a count bit and the carry below it, and MAJ3_X1 gives that AND when its third input is the inverse of the two bits' XOR. Where the two bits agree, the majority is their common value, and where they differ, the third input is 0. That XOR is the next count bit anyway, so each carry costs one INV_X1 besides its MAJ3_X1.

`block/olhv_block.sdc` gives `clk` a period of 10 ns (100 MHz) with 0.2 ns of uncertainty. The ports are taken to come from and go to registers of the same clock outside the block, so the input and output delays are 2 ns, a fifth of the period. `rn` has the same input delay, which times its recovery and removal. Every input is driven by an INV_X1, and every output drives 20 fF.

The core utilisation counts the logic cells only, so the TAPs and endcaps come on top of it (about 19% of the cell area at this size). With the 41 cells of the block before the registers, 60% made the floorplan report 67% and 81% after the taps, and detailed placement stopped with DPL-0036, while 20 to 50% all built and passed. The design configuration asks for 40% core utilisation, a square core with a 4 um margin, a placement density of 0.60 and the router's seed 1. It turns off port buffering, pin swapping, gate cloning and the repairs after the clock tree and global route. The flow therefore keeps every written instance with its connections and only adds buffers. The clock tree step adds BUF_X2 on `clk`, and may add a BUF_X2 with its output open as a dummy load to balance the tree (one appeared with a core utilisation of 20% and seed 7). The resizer's design repair adds a BUF_X2 where a net carries more than its driver's capacitance limit. `tests/test_block_sim.py` follows every input pin of the routed netlist back through the added buffers to its written net, holds every output pin on its written net, and accepts no added cell other than BUF_X2, and a dummy load only on the clock.

`make block-sim` compiles the netlist with the cells' Verilog models, specify delays included (`iverilog -gspecify`), together with the behavioural model `block/olhv_block_model.v` and the testbench `block/olhv_block_tb.v`. The model computes the CRC one bit at a time in a loop, the sum as a plain addition and the count as a plain increment, so it shares no structure with the netlist. The testbench runs three phases and compares every output of the two at each step. An unknown or floating output counts as a mismatch.

| Phase | Inputs | Compare |
|---|---|---|
| Vectors | `rn` low, so both registers stay clear. For each of 65,536 indices, `data` is the index's low byte, `count_enable` its next bit, and `{a, b, carry_in}` the index times 173 modulo 512, so that every adder input is applied 128 times | 20 ns after each vector |
| Check value | `rn` high, the bytes "123456789", one a clock | before each rising `clk`, and then `crc` against 0xF4 in both the block and the model |
| Cycles | 4,096 clocks of `data`, `a`, `b` and `carry_in` from `$random` with seed 19, `count_enable` high three clocks in four and `rn` low one clock in 64 | 1 ns before each rising `clk` |

In the clocked phases the inputs change at the falling edge of a 20 ns clock, 9 ns before each compare. The longest path, from a counter bit through the three carries to its register, has 3.8 ns of specify delay, and the longest to an output 2.4 ns (CLK to Q and five XOR2_X1). The testbench prints the check value and ends with `PASS 65536 vectors 4096 cycles`, or with `FAIL N mismatches` and a non-zero exit. `make block-sim BLOCK_NETLIST=build/block/6_final.v` runs it on the routed netlist. `tests/test_block_sim.py` runs both, and two planted faults change the model in a copy. With `block_model`, which drops the x term of the polynomial, the testbench must report 69,385 mismatches. With `block_register_model`, which makes the counter wrap from 9 to 0, it must report 3,082.

In the run of `make block` in `bash .ci/run` on commit 7c0ae17 (CI time), the routed block was 89.96 by 89.96 um with 13 rows and 463 instances: the 63 logic cells, 4 added BUF_X2, 56 TAP, 222 FILL4 and 118 FILL1. The clock tree is one BUF_X2 at the root and one for each half of the 12 registers, and the resizer buffered `rn`, whose 12 RN pins and wire came to more than the 0.15 pF that an INV_X1 may drive. The flow reported 3,398 um2 of cells at 54% utilisation, and its taps stood at most 36.48 um apart, start to start. The detailed router ended with no violation, and signoff's `routed` passed with no DRC violation, the kit's latch-up rules included, and 862 devices matched in LVS.

### Block timing

`make block-timing` runs OpenSTA, the flow's timing engine, on the routed netlist (`6_final.v`) with the parasitics that the flow extracted from the routed database (`6_final.spef`, from OpenRCX with the kit's rules). It reads our Liberty of the corner and the block's constraints, propagates the clock through the routed tree, and reports every endpoint's setup and hold slack at ss and at ff. The flow's own reports use the tt Liberty only. The script also runs `check_setup -verbose` and `report_parasitic_annotation`, and writes the library's name before the reports and a closing line after them. `python -m olhvsynth.block.timing` fails on any error or warning in the STA log (a clock port that matches nothing, unclocked register pins or unconstrained endpoints), on a driver without parasitics, on a report of another library, one cut short or with a path group twice or in one check only, on a line that it cannot read, on a slack that is not its required and arrival times' difference, on an output port or a constrained register pin (D and RN of DFFR_X1, read from the Liberty) missing from either check, and on a negative slack (`tests/test_block_timing.py`).

The slacks below are from the run of `make block-timing` in `bash .ci/run` on commit 7c0ae17, and the same figures came from commit bbdb37f. The clock period of 10 ns is met at ss with 2.077 ns to spare.

| Corner | Check | Worst slack | Endpoint |
|---|---|---|---|
| ss, 3.0 V, 125 C | setup | 2.077 ns | `crc_next[3]`, from `data[6]` through five XOR2_X1 |
| ss | hold | 0.976 ns | `u_count_reg_3/D` |
| ff, 3.6 V, -40 C | setup | 3.981 ns | `crc_next[3]` |
| ff | hold | 0.323 ns | `u_count_reg_3/D` |

The worst register-to-register path at ss ends at `u_count_reg_3/D` with 4.355 ns of setup slack, through the counter's carries, and the least recovery slack of `rn` at ss is 6.654 ns. No hold buffer was needed at either corner. The least hold slack is the counter's top bit, whose D comes from its own Q through one XOR2_X1.

The kit has one OpenRCX rule file, with one model, so the same nominal parasitics serve both corners, where a sign-off would take the largest RC at ss and the smallest at ff. In the review's run on the code of commit bbdb37f, every resistance and capacitance of the SPEF scaled by 1.3 took the ss setup slack from 2.077 to 1.990 ns and the ff hold slack from 0.323 to 0.328 ns, so the block keeps its margin at either extreme of such a spread.

Signoff does not simulate these figures again, so `python -m olhvsynth.block.path_check` recomputes the worst setup path at ss and the worst hold path at ff stage by stage from the Liberty of the corner. For each cell stage it interpolates the delay and output slew tables at the reported input slew and net capacitance, for each input port the driving INV_X1's delay at the port's load, and for a register endpoint the setup, hold, recovery or removal table. It also adds the stages up against the reported arrival, required time and slack. OpenSTA keeps every timing group between two pins, the `when` arcs and the default alike, and takes the worst, so a stage is compared with the largest candidate arc on a max path and the smallest on a min path. OpenSTA times a stage at the routed net's effective capacitance where we use its total capacitance, which put delays up to 1.5% and slews up to 3.7% below the tables on the routed block of commit bbdb37f (`python -m olhvsynth.block.path_check build/block`). In the run of `make block-timing` in `bash .ci/run` on commit 7c0ae17, the largest difference was 61% of its limit, a slew at ss. The check therefore allows 3% on a delay and 6% on a slew, and only the report's rounding on a constraint. The tt Liberty in place of ss or ff moves every delay by 22% or more, and a factor of 2 fails every stage (`tests/test_block_path_check.py`). A swapped rise and fall is caught at BUF_X2 and at the register's Q. At three XOR2_X1 stages of these paths the other edge's delay lies within 3%, and their output slew is the worst over both inputs, so it is held to one side only, and a swap there would not be seen. The test names those stages. MAJ3_X1 is on neither path.

## Limits of the checks

Signoff's abutment check lays a sample of the side-by-side and row-to-row pairs, which is the same in every run but depends on the cell list. A pair that must always be judged is therefore drawn as an array cell of its own, as TAP_STAGGER is.

LVS compares widths within 1%. A finger width rounded down by one 5 nm grid step loses less than 5 nm over a whole 1.56 or 2.54 um row (0.20% to 0.32%), which LVS cannot see. The fold's own tests (`tests/test_fold.py`) catch that case: the drawn total must be at least the netlist width and below it plus one grid step a finger, including a device one grid step past a fold boundary. The other direction is a known miss of the fold: equal fingers snapped up can overshoot by more than 1% on a small device split by `ng`. A 0.305 um NMOS with `ng=2` is drawn as two 0.155 um fingers, 1.6% wide, which LVS would refuse. The case stands in `tests/test_fold.py` as an expected failure until the fold draws fingers that differ by a grid step. No cell of the library is affected, because none of them has a device of more than one finger.

Pins were once placed port by port after routing, and a port never gave up its pad for a later one. Two full-row inverters side by side ((Wn, Wp) = (1.56, 2.54) and (1.56, 2.00) um) then left their inputs only the middle tracks, A took the one that B could reach, and the build stopped with "no Metal2 track reaches a pin for B". The router now places the pins together with the nets, the case passes, and it stays in `tests/test_build.py`.

The router does not route every placement that it is given. Of the eight placements of C20_FA_MAJ3 (Layout cases), six stop with a net that cannot be routed after the last pass, and the cell keeps one of the two others. A cell none of whose placements can be routed stops the build, and no library cell or layout case does that today.

Signoff's arcs check passes a default arc that holds the fastest of its side states, although `signoff help models` says that a delay must be that of the slowest state the arc allows. With the planted fault `side_state_fastest`, the table of XOR2_X1's A to Y fall at tt gave 695.2 ps where ngspice gave 695.5 to 987.1 ps over the states, and the item passed. The fault therefore stands open in `signoff/pending` with a reason that starts with 'tool:'. Two checks of our own stand in. The fault `side_state_fastest_picker` plants the same patch and must fail the picker's test, and `tests/test_lib_views.py` checks in every committed Liberty that each default arc is, entry by entry, the largest of its side states, and that the side states are exactly those that the cell's function sensitises.

Signoff's `routed` judges the block's DRC and LVS and that it uses every row cell, and notes that it does not check the block's timing, antennas or density. The block's setup and hold are our own check at ss and ff (Block timing). The antennas stay with the flow, whose router's antenna check found no violation in the run of Block, but that is not a sign-off figure. The slew and capacitance limits of the Liberty are checked by the flow at tt only, where its final report listed no violator, and nobody checks them at ss or ff yet. The block's metal density is not checked by anyone yet, and a finished tile would need the flow's metal fill and the kit's density deck.

The block testbench judges function only. Icarus Verilog does not run the models' `$setuphold`, `$recrem` and `$width` checks, and the seeded phase releases `rn` at least 10 ns before a rising `clk`, so a release 50 ps before the edge would be captured cleanly in simulation although the recovery time is 641 ps. Setup, hold, recovery and removal in the block are judged by OpenSTA only (Block timing).

## Placer benchmark

The placer splits a cell into stages that meet only at the supplies. For each stage, a depth-first branch and bound over the column orders keeps the best order for every pair of stage ends. A column is an NMOS and a PMOS finger of one gate, chosen during the search, or a lone finger where a gate has more fingers of one type. A second branch and bound chains the stages. Both count breaks first, then width in sites and then in nm, and a tie goes to the order found first, so the same netlist always gives the same placement. The benchmark `olhvsynth/studies/placer_benchmark.py` (`make bench`) places each fixed netlist of `tests/cases/placer/` (one for every count from 2 to 20 columns, written by `generate.py` in that folder) on one core. It gives the search nodes examined (partial orders extended, in both searches), the result, and the bound of `doc/studies/width_bound.md`. The time covers the placement alone.

| Netlist | Columns | Fingers | Stages | Nodes examined | Result | Breaks | Sites | Bound (sites) | Time (s) |
|---|---|---|---|---|---|---|---|---|---|
| C02_NAND2 | 2 | 4 | 1 | 48 | finished | 0 | 5 | 5 | 0.004 |
| C03_NAND3 | 3 | 6 | 1 | 208 | finished | 0 | 7 | 7 | 0.010 |
| C04_AOI22 | 4 | 8 | 1 | 672 | finished | 0 | 8 | 8 | 0.020 |
| C05_BUF_F4 | 5 | 10 | 2 | 348 | finished | 0 | 10 | 10 | 0.008 |
| C06_MAJ3 | 6 | 12 | 2 | 5,462 | finished | 0 | 12 | 12 | 0.056 |
| C07_BUF_F6 | 7 | 14 | 2 | 764 | finished | 0 | 14 | 14 | 0.010 |
| C08_AOI22_AOI22 | 8 | 16 | 2 | 1,420 | finished | 1 | 16 | 16 | 0.033 |
| C09_BUF_F8 | 9 | 18 | 2 | 1,372 | finished | 0 | 17 | 17 | 0.020 |
| C10_MAJ3_AOI22 | 10 | 20 | 3 | 6,390 | finished | 2 | 20 | 20 | 0.112 |
| C11_BUF_F10 | 11 | 22 | 2 | 1,796 | finished | 0 | 21 | 21 | 0.024 |
| C12_CARRY2 | 12 | 24 | 4 | 11,474 | finished | 2 | 23 | 23 | 0.194 |
| C13_MAJ3_AOI22_NAND3 | 13 | 26 | 4 | 7,814 | finished | 3 | 26 | 26 | 0.133 |
| C14_FA | 14 | 28 | 4 | 54,128 | finished | 2 | 26 | 26 | 0.692 |
| C15_CARRY2_NAND3 | 15 | 30 | 5 | 13,294 | finished | 4 | 29 | 29 | 0.147 |
| C16_AOI22_X4 | 16 | 32 | 4 | 3,380 | finished | 3 | 32 | 32 | 0.045 |
| C17_MAJ3_AOI22_AOI22_NAND3 | 17 | 34 | 5 | 10,458 | finished | 4 | 34 | 34 | 0.082 |
| C18_CARRY3 | 18 | 36 | 6 | 18,804 | finished | 4 | 34 | 34 | 0.194 |
| C19_CARRY2_AOI22_NAND3 | 19 | 38 | 6 | 18,046 | finished | 5 | 37 | 37 | 0.241 |
| C20_FA_MAJ3 | 20 | 40 | 6 | 63,968 | finished | 4 | 37 | 37 | 0.676 |

The table is the output of the command of `make bench` (`.venv/bin/python -m olhvsynth.studies.placer_benchmark`) on commit ce45f43, pinned to CPU 7 of an 8-core machine. The 20-column netlist places in full in 0.7 s, within the 10 s that the figure `placer_20_columns` asks for. The earlier exhaustive placer stopped at its limit of 1,000,000 orders on every netlist of 6 columns or more, and would have needed 2.68e30 orders for this one. A run on commit 8e8ba24, before the chain of stages became a dynamic programme, gave the same breaks, sites and bounds with up to 47% more nodes (81,274 for C20_FA_MAJ3).

Every netlist now reaches its bound. Six of them (C08, C10, C13, C16, C17 and C19) used to end 1 to 3 sites above it, until the bound learned to count the breaks that the placer's pairing of same-gate fingers within a stage forces (`doc/studies/width_bound.md`), so the bound was loose there, not the placer. The stage method does cost width in XOR2_X1. Fingers pair into columns only within a stage, and a search over the whole cell that pairs the NOR2's NMOS with the AOI21's PMOS finds 5.04 um against the stage placer's 5.17 um. Both are 11 sites, so the cell is not wider, and the case stands in `tests/test_place.py` as an expected failure.

The build has a limit of its own, `LIMIT` in `olhvsynth/layout/place.py`, of 1,000,000 search nodes, fifteen times what C20_FA_MAJ3 needs. A cell that reaches the limit stops the build with its name and the limit, and the option `--placer-limit N` of `python -m olhvsynth` raises it. The limit is a count, so a stopped build stops at the same place on every machine. Twelve and sixteen inverters in a chain, which are stages of one column each, need 8,844 and 18,148 nodes (`tests/test_place.py` states both counts).

## Deliverables

`signoff/pending` holds a `project:KIND:NAME` row for every deliverable below that is not built, and none for a built one. `tests/test_deliverables.py` keeps the two in step: a deliverable counts as built when its evidence path exists (a cell must also be listed in `signoff/olhv.toml`, a fault must have its `[[fault]]` entry there). A figure never counts as built from its evidence, which names the code that measures it, so its row leaves this table and `signoff/pending` together once a run meets it.

| Deliverable | Kind | Evidence | What it is |
|---|---|---|---|
| INV_X1 | cell | cells/INV_X1.cdl | inverter, X1 |
| TAP | cell | cells/TAP.cdl | well and substrate ties |
| INV_X4 | cell | cells/INV_X4.cdl | inverter, X4 |
| BUF_X2 | cell | cells/BUF_X2.cdl | buffer, X2 |
| TIEHI | cell | cells/TIEHI.cdl | constant 1 |
| TIELO | cell | cells/TIELO.cdl | constant 0 |
| FILL1 | cell | cells/FILL1.cdl | filler, 1 site |
| FILL4 | cell | cells/FILL4.cdl | filler, 4 sites |
| XOR2_X1 | cell | cells/XOR2_X1.cdl | exclusive OR |
| XNOR2_X1 | cell | cells/XNOR2_X1.cdl | exclusive NOR |
| MAJ3_X1 | cell | cells/MAJ3_X1.cdl | mirror carry |
| FA_X1 | cell | cells/FA_X1.cdl | mirror full adder |
| DOMCARRY_X1 | cell | cells/DOMCARRY_X1.cdl | domino carry |
| DFFR_X1 | cell | cells/DFFR_X1.cdl | D flip-flop with active-low reset |
| gate_spacing | fault | tests/faults/gate_spacing.patch | placer spaces two gates one grid step below `Gat_b1`; must fail drc |
| xor_inner_contact | fault | tests/faults/xor_inner_contact.patch | router drops the one contact on the NMOS side of the XOR2 inner node N1; must fail lvs |
| gap_fill | fault | tests/faults/gap_fill.patch | router leaves Metal1 of one net that comes within `M1_b` of itself unfilled; must fail drc |
| side_state_fastest | fault | tests/faults/side_state_fastest.patch | the default arc of each pin takes the fastest of its side states; must fail arcs |
| side_state_fastest_picker | fault | tests/faults/side_state_fastest.patch | the same patch; must fail the picker's test in `tests/test_tables.py` |
| block_model | fault | tests/faults/block_model.patch | the block's behavioural model drops the x term of the CRC polynomial; the block testbench must fail |
| block_register_model | fault | tests/faults/block_register_model.patch | the block's behavioural model counts in decades (9 wraps to 0); the block testbench must fail |
| domcarry_swap | fault | tests/faults/domcarry_swap.patch | CLK and A exchange places in DOMCARRY_X1; must fail logic |
| fold_rounding | fault | tests/faults/fold_rounding.patch | folding rounds the finger count down and caps the finger width at the row, on INV_X4's PMOS written with ng=1 (7.2 um in three fingers of 2.40 um becomes two of 2.54 um, 29% short); must fail lvs |
| track_demand | study | doc/studies/track_demand.md | Metal1 track demand of MAJ3_X1, FA_X1 and DFFR_X1, with fingers that fill their rows |
| track_demand_widths | study | doc/studies/track_demand_widths.md | the same count on the placer's orders and each cell's own finger spans |
| transistor_counts | study | doc/studies/transistor_counts.md | our netlists against 2N and N+1 |
| width_bound | study | doc/studies/width_bound.md | which cells reach their lower bound in sites |
| rule_change | study | doc/studies/rule_change.md | how the layout follows a changed rule value |
| kit_comparison | study | doc/studies/kit_comparison.md | XOR2, XNOR2 and the carry against the kit's cells |
| lef | view | lef/olhv_site.lef | LEF abstracts and the site |
| liberty | view | lib/olhv_*.lib | Liberty at tt, ss and ff |
| verilog | view | verilog/*.v | Verilog models with specify blocks |
| datasheet | view | doc/datasheet.md | datasheet with layout pictures |
| block | view | platform/olhv | placed and routed block of every row cell |
| register_constraint_interpolation | figure | olhvsynth/characterise/register.py | hold and removal interpolated between the constraint tables' slew points are no more optimistic than one bisection step (at tt, CLK at 0.9 ns, they are up to 28 ps) |
| domcarry_evaluate_drop | bench | benches/domcarry_evaluate_drop.sp | A falls in mid-evaluation and the cell fails as the constraints predict |
| domcarry_charge_sharing | bench | benches/domcarry_charge_sharing.sp | C rises during evaluation after a cycle that emptied the node below it |
| domcarry_leakage | bench | benches/domcarry_leakage.sp | CLK stopped high, at the corners and at ff, 3.6 V, 125 C |
| domcarry_phases | bench | benches/domcarry_phases.sp | precharge and evaluate times for the datasheet |
| domcarry_falling_input | timing | tests/test_domcarry_falling_input.py | Liberty and Verilog flag a falling DOMCARRY_X1 input while CLK is high |
| side_state_arcs | timing | lib/olhv_*.lib | a `when` arc for every sensitising side state |
| compressor_4to2 | release | cells/CMP42_X1.cdl | 4:2 compressors |
| drives_x2_x4 | release | cells/XOR2_X2.cdl | X2 and X4 drives of the logic cells |
| pseudo_nmos | release | cells/MAJ3_PN_X1.cdl | pseudo-NMOS versions of the same functions |
| two_phase_dynamic | release | cells/MAJ3_D2_X1.cdl | two-phase dynamic versions of the same functions |
| family_comparison | release | doc/studies/family_comparison.md | area and power of the families after extraction |

## CI time

Each step of `make check`, as `bash .ci/run` printed it on a clean clone of commit 7c0ae17 with an empty HOME, on an 8-core machine with the run held to five cores (`taskset -c 0-4`):

| Step | Time | Share of the plan's budget on 2 cores |
|---|---|---|
| Virtual environments (uv into `.tools`, pinned packages with their bytecode) | 28 s | 2 min |
| Regenerate all cells (BUF_X2, DFFR_X1, FILL1, FILL4, INV_X1, MAJ3_X1, TAP, XOR2_X1) | 52 s | 1 min |
| Extraction (`signoff extract` and the `pre_layout` step) | 2 s | 2 min |
| Characterisation at three corners and the Verilog models, five workers | 400 s | 10 min, and 5 min for the register |
| Routed block (`make block`: the flow and the tap check) | 57 s | 8 min |
| Block timing (`make block-timing`: OpenSTA at ss and ff, twice each) | under 1 s | part of the block's 8 min |
| `signoff run signoff/olhv.toml`, with the seven faults | 225 s | 20 min |
| Layout cases: build and `signoff run signoff/cases.toml` (50 cells) | 131 s | part of the sign-off's 20 min |
| Project tests and studies (762 tests, 2 expected failures) | 102 s | 5 min |
| Print `signoff/pending` | 0 s | |
| Whole `make check` | 997 s | 50 min |

The register is most of the characterisation. DFFR_X1 alone, characterised at its three corners on two cores (`taskset -c 0-1 .venv/bin/python -m olhvsynth.characterise cells/DFFR_X1.cdl ... --jobs 2` on commit d7c8ee5, in an empty run folder while the CI run of commit d7c8ee5 used five other cores), took 787 s, against the plan's 5 minutes for the register. With the 2 by 2 constraint tables of commit ce45f43 it took 527 s. The 3 by 3 tables were kept because the two-point tables were optimistic for hold and removal (Registers). Most of the time is the constraint trials, so a narrower first bracket than -2 to 2 ns, or a start from the same point of the corner before, would be the next saving. The faults took 174 s of the sign-off's 225 s, less than before the register because the fault copies reuse the kept runs (Registers).

The run on commit 8e5383f, which added the rule study's run (`make rule-change`, 248 s: the library built twice, 24 deck runs, the control and the block routed again), took 1,281 s in all on the same five cores, with the characterisation at 431 s and the sign-off at 192 s.

The run on commit d7c8ee5, before the registers in the block, took 984 s, with the block at 44 s and the faults at 155 s of the sign-off's 211 s.

The run on commit 688f6bb, before the register, took 621 s. The faults took 296 s of the sign-off's 316 s. The table of commit cfbe908, before the block, had 502 s in all, with the faults at 235 s of the sign-off's 249 s. Most of the faults' time then was `side_state_fastest`, whose build characterised the library again in signoff's copy, with one worker (`make views` there printed `--jobs 1`). The characterisation on two cores is given in Timing views (122 s). The run on commit 1408ee9, before the timing views, took 434 s on the same machine, with the layout cases at 242 s. Why the cases took half as long here was not looked into.

The layout cases grew from 30 s on commit 50759ae (96 s in all then), because they now build six netlists of the placer benchmark. The run on commit 8e8ba24, with 48 cells, two faults and 243 tests, took 424 s. The largest, C20_FA_MAJ3, needs Metal2 in every placement, so its build tries all eight placements that the placer hands on. Built alone on one core of the same machine at commit a651576, with the router's calls counted by a scratch script that was not kept, two of them routed (with 47 and 61 Metal2 shapes) in 4 to 5 s each, and six stopped after 12 to 18 s each with a net that could not be routed. The cell keeps the one with 47. Whether the other six can be routed at all was not worked out.

The environment step grew from 4 s on commit 8800280, when uv came from the interpreter and nothing was compiled, because `make` now installs its own uv and compiles every package. The same command on commits 38fdcca, f9b6ca8, 56d588f and 8800280 took 97, 102, 105 and 53 s on this machine, and `make check` on clean clones of c7412cb (through `.ci/run`) and cca45b6 (after `make`, so with the environments already made) took 52 and 80 s, so a run can take twice as long as another.

The block with its registers took 57 s in the run above (`make block`, the flow from the netlist to the routed GDS with five cores, and the tap check), for 463 instances with the taps and fill. Before the registers, with 222 instances, it took 37 s on five cores in the run on commit 688f6bb, and 45 s held to two cores (`taskset -c 0-1 make block JOBS=2` on the same commit), against the plan's 8 minutes, with a DEF identical to the five-core run's. Most of that time is the flow's start-up and stream-out. The specification allows 60 minutes for the whole run.

### Library build

Building the library (`rm -rf build; make cells`, INV_X1 and TAP) took 3.0, 3.1 and 3.2 s in three runs on a clean clone of commit c7412cb, whose `.venv` was installed with bytecode. The same three runs on a clean clone of commit ce88788, whose `.venv` was installed without it, took 7.4, 7.1 and 6.8 s, because the machines set `PYTHONDONTWRITEBYTECODE` and every run compiled gdsfactory and its dependencies again. Both were run on the same 8-core machine.

On a fresh clone of commit cca45b6 with an empty HOME, `make` took 39 s in all, which covers uv, the virtual environment with its bytecode and the library. The review of the set-up and structure repairs, in the design review, describes that run.
