# Benches

`inv_sizing.sp` is the fanout-of-4 testbench we used to choose the INV_X1 widths. The device under test is driven by an inverter that itself carries a fanout of four, so its input edge has a realistic slew. It loads the `mos_tt` corner of the PDK's thick-oxide models at 3.3 V and 25 C, sweeps `wp` for three values of `wn`, and prints `wn`, `wp`, `tplh`, `tphl` and `tp` for each point, measured at the 50 % crossings.

The kit's `.spiceinit` must sit beside the deck, and `PDK` must be set, because the deck finds the model library through the kit's source path. From the repository root:

```
mkdir -p build/inv_sizing
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/inv_sizing.sp build/inv_sizing/
cd build/inv_sizing && PDK=ihp-sg13g2 ngspice -b inv_sizing.sp | tee inv_sizing.txt
```

The 15 points take about 7 s on one thread.

`buf_sizing.sp` is the fanout-of-4 testbench we used to choose the input stage of BUF_X2. It is `inv_sizing.sp` with every inverter replaced by a buffer: two FO4 buffer stages shape the input edge, and the buffer under test drives the inputs of four more. The output stage stays at twice INV_X1 (1.20 and 3.60 um, two fingers each), while the deck sweeps the input stage's `wn` over seven values from 0.30 to 0.90 um, with `wp` at twice and at three times `wn`. Every buffer of the bench carries the swept input stage, so the load follows the input capacitance. An input PMOS wider than the 2.54 um row is split into whole fingers, as the cell would be drawn. For each point the deck prints `wn`, `wp`, `tplh`, `tphl`, `tp`, `cin_rise` and `cin_fall`. The delays are taken at the 50 % crossings, and `tplh` is the rising output. The input capacitance is the charge that flows into the input of the buffer under test over one edge, through a 0 V source in series, divided by 3.3 V, so the Miller share is included. It is run like `inv_sizing.sp`:

```
mkdir -p build/buf_sizing
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/buf_sizing.sp build/buf_sizing/
cd build/buf_sizing && PDK=ihp-sg13g2 ngspice -b buf_sizing.sp | tee buf_sizing.txt
```

The 14 points take 13 to 15 s on one thread.

`inv_fo4_extracted.sp` is the same bench with every inverter taken from the extracted INV_X1, so the sizing figures can be compared after extraction. It includes `INV_X1.spice` from the run folder. That is Magic's netlist as `signoff extract` writes it, with `pre_layout=0`. The option `-D netlist=` empties the project's own netlist in `signoff/olhv.toml`, which signoff would otherwise copy in its place:

```
signoff extract signoff/olhv.toml -D netlist= INV_X1
mkdir -p build/inv_fo4
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/inv_fo4_extracted.sp build/extracted/INV_X1.spice build/inv_fo4/
cd build/inv_fo4 && PDK=ihp-sg13g2 ngspice -b inv_fo4_extracted.sp
```

`fo4_prelayout_split.sp` runs the same bench once for each of the INV_X1 variants below, to tell apart what the extracted netlist changes against the schematic: the model switch `pre_layout` (0 in the extracted netlist), the junction areas and perimeters, and the wiring capacitors `Cw*`. The global parameter `variant` selects one subcircuit for every inverter of the bench. The deck also measures the input capacitance of one inverter as the charge drawn over one edge of a 100 ps ramp into an inverter with 10 fF load, divided by 3.3 V, so the Miller share of the gate-drain capacitance is included. For each variant it prints the name and `tplh`, `tphl`, `tp`, `cin_rise` and `cin_fall`.

| Name | Subcircuit | Devices | `pre_layout` | `Cw*` |
|---|---|---|---|---|
| sch | INV_SCH | w and l only, as in `cells/INV_X1.cdl` | 1 | no |
| sch_pl0 | INV_SCH_PL0 | w and l only | 0 | no |
| ext | INV_X1 | extracted netlist as included | 0 | yes |
| ext_pl1 | INV_EXT_PL1 | extracted ad, as, pd, ps | 1 | yes |
| ext_nocw | INV_EXT_NOCW | extracted ad, as, pd, ps | 0 | no |
| sch_junc | INV_SCH_JUNC | extracted ad, as, pd, ps | 1 | no |
| sch_pl0n | INV_SCH_PL0N | w and l only | 0 on the NMOS only | no |
| sch_pl0p | INV_SCH_PL0P | w and l only | 0 on the PMOS only | no |

The ext variant comes from `INV_X1.spice` in the run folder, but the other extracted variants hold their own copy of its device parameters and `Cw*` values, which must be copied again when the INV_X1 layout changes:

```
mkdir -p build/fo4_split
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/fo4_prelayout_split.sp build/extracted/INV_X1.spice build/fo4_split/
cd build/fo4_split && PDK=ihp-sg13g2 ngspice -b fo4_prelayout_split.sp | tee fo4_prelayout_split.txt
```

The eight variants take about 6 s on one thread.

`inv_x1_second_opinion.sp` checks the INV_X1 figures of the tt Liberty (`lib/olhv_tt_3p3V_25C.lib`) with ngspice's own `meas`, so they do not rest on the characteriser's Python measurements. The cell from `build/netlists/INV_X1.spice` is driven with a straight ramp of 0.5 ns (0.3 ns from 20 to 80 %) that rises at 1 ns and falls at 6 ns, and it drives an ideal 0.02 pF capacitor, which is the middle point of the tables. The input capacitance is the charge that the input source delivers over a whole edge divided by 3.3 V. Two further copies of the cell, each on its own supply, hold A low and high for an `op`, and their leakage is the supply current times the supply voltage. The deck prints one `name = value` line for each figure:

| Printed | Liberty entry of INV_X1 | Unit |
|---|---|---|
| `cell_fall`, `cell_rise` | `cell_fall`, `cell_rise` at 0.3 ns and 0.02 pF | ns |
| `fall_transition`, `rise_transition` | `fall_transition`, `rise_transition` at 0.3 ns and 0.02 pF | ns |
| `rise_capacitance`, `fall_capacitance` | the same attributes of pin A | pF |
| `leakage_not_a`, `leakage_a` | `leakage_power` when `"!A"` and when `"A"` | pW |

```
mkdir -p build/second_opinion
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/inv_x1_second_opinion.sp build/netlists/INV_X1.spice build/second_opinion/
cd build/second_opinion && PDK=ihp-sg13g2 ngspice -b inv_x1_second_opinion.sp | tee inv_x1_second_opinion.txt
```

The run takes well under a second. `tests/test_second_opinion.py` runs the same deck and expects the timing within 3 % of the Liberty and the capacitance and leakage within 5 %. It also checks that the other edge and the neighbouring table points lie outside those bounds, so a swapped edge or index would not pass.

`dffr_sizing.sp` is the testbench we used to size DFFR_X1. The register is the netlist of `cells/DFFR_X1.cdl` with four widths as parameters: `wt` for the NMOS of both transmission gates (their PMOS at twice that), `wf` for every clocked feedback device, `ws` for the two series NMOS of the slave NAND and `wc` for MP8, the master's unclocked clear. Its clock comes from an INV_X1 with a fanout of four, and Q drives the inputs of four INV_X1. After a short clear, the register captures D = 1 on the first rising CLK and D = 0 on the second. D also switches with 20 ps edges in every phase in which a latch holds, so the hold figures include the coupling from D and from the clock edges. A 0.4 ns clear with CLK high then has to clear the master through MP8 alone. The deck sweeps `wt`, `wf` and `ws` over 18 points with MP8 at 0.60 um and prints, for each point:

| Printed | Meaning |
|---|---|
| `tclkq_rise`, `tclkq_fall`, `tclkq` | CLK to Q at the 50 % crossings, Q rising and falling, and their mean |
| `m_high`, `m_droop` | the largest lift of M while it holds 0 and its largest droop while it holds 1 (CLK high) |
| `s_high`, `s_droop` | the same for S while CLK is low |
| `q_cleared` | Q at the end of the clear pulse, which must be near 0 |

It then sweeps `wc` at the chosen point (`wt` = 0.60, `wf` = 0.15 and `ws` = 0.60 um) and prints `wc`, `tclear_m` (RN falling to M rising at half swing) and `q_cleared`. The deck is written for tt at 3.3 V and 25 C, and the sed line writes the ss (3.0 V, 125 C) and ff (3.6 V, -40 C) copies:

```
mkdir -p build/dffr_sizing
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/dffr_sizing.sp build/dffr_sizing/
cd build/dffr_sizing && for corner in "tt 3.3 25" "ss 3.0 125" "ff 3.6 -40"; do set -- $corner
    sed -e "s/mos_tt/mos_$1/" -e "s/vsupply = 3.3/vsupply = $2/" -e "s/^\.temp 25/.temp $3/" dffr_sizing.sp > dffr_sizing_$1.sp
    PDK=ihp-sg13g2 ngspice -b dffr_sizing_$1.sp > dffr_sizing_$1.txt; done
```

Each corner takes 22 to 27 s on one thread.

`dffr_reset.sp` holds RN low with D = 1 while the clock runs for ten cycles of 4 ns, with 5 fF on Q, and prints `q_max_pct`, the largest magnitude of Q over the run in percent of VDD. It is the bench `dffr_reset` of `signoff/olhv.toml`, whose row `dffr_reset_q` requires at most 10 % at tt, ss and ff. The deck has no models, supply value or cell of its own, because signoff supplies them with the netlist of `build/netlists/DFFR_X1.spice` (the `extracted` netlist of the library), so it runs only through signoff. After `make extract`:

```
signoff sim signoff/olhv.toml dffr_reset --corner ss
```

Each corner takes about 4 s, and `signoff run signoff/olhv.toml --only spec` judges all three in about 6 s.

`dffr_second_opinion.sp` checks the DFFR_X1 figures of the tt Liberty that signoff's arcs check does not simulate: the three minimum pulse widths and the energy of RN. Like `inv_x1_second_opinion.sp` it measures with ngspice's own `meas` on the netlist of `build/netlists/DFFR_X1.spice`, with 0.02 pF on Q. Every input is a straight ramp whose 20 to 80 % time is the table slew, so the whole ramp takes the slew over 0.6, as the Liberty header states. The deck drives one register through a series of runs by changing the 50 % times of its D, CLK and RN sources with `alterparam`.

The pulse trials follow the characteriser's own trials (`trial` in `olhvsynth/characterise/register.py`), with every edge at 0.025 ns, the fastest slew of the tables.

| Pulse | Before the pulse | Launching edge | Q must become |
|---|---|---|---|
| CLK high | CLK stores D = 0 at 1 ns and falls at 2.5 ns, D rises at 3.2 ns | CLK rising at 4 ns | 1 |
| CLK low | CLK stores D = 0 at 1 ns, D rises at 2 ns | CLK rising at the end of the pulse | 1 |
| RN low, CLK low | CLK stores D = 1 at 1 ns and falls at 2.5 ns | RN falling at 4 ns, CLK low | 0 |
| RN low, CLK high | CLK stores D = 1 at 1 ns and stays high | RN falling at 4 ns, CLK high | 0 |

A trial passes as in `olhvsynth/characterise/capture.py`. Q must cross half swing within 1.1 times the settled delay after the launching edge's 50 % point, and 4 ns after the pulse has ended it must lie within 1 % of VDD of its new level. The settled delays come from the same trial with a 2 ns pulse, which is the top of the characteriser's bracket, so each RN sweep is judged against the clear delay at its own clock level. The CLK delay and the RN delay with CLK low agree with the Liberty's `cell_rise` from CLK and `cell_fall` from RN at 0.025 ns and 0.02 pF within 0.1 %, and the RN delay with CLK high is 1.2 % shorter (0.2618 against 0.2649 ns in the run on commit c8fde35). A trial in which Q does not hold its stored level (within 10 % of VDD) when the pulse begins is reported as broken. Instead of bisecting, the deck steps each width over 17 values 2.5 ps apart around the Liberty figure. The figure is the least width that passes with every wider one. A clear must work at either clock level, so the RN figure is the larger of its two sweeps. With CLK high the master's transmission gate is closed, so MP8 alone pulls the master node M high, and the pulse must last until M has flipped and MB and S have followed. After a shorter pulse the master's feedback pulls M back to 0, and Q, which had fallen part way, returns to 1. If all widths pass or the widest fails, the boundary lies outside the sweep and the deck prints a note instead of the figure, so the sweep must be moved when the Liberty figure moves by more than about 8 %.

The energy of an RN edge is the charge that VDD delivers from the start of the edge to the start of the next one 4.5 ns later, times 3.3 V, at a slew of 0.3 ns. As in the characteriser's clear decks, D is high and CLK stores 1 first, with CLK then held low in one run and high in the other. The larger of the two runs is taken for each edge. Neither edge charges the load (Q falls or holds), so no C V² is subtracted. The characteriser also subtracts the leakage of the state after the edge, but at about 7 pW over 4.5 ns this is 3e-8 pJ, so the deck leaves it out. RN rising changes no output, so its energy is the `rise_power` of pin RN. RN falling clears Q, so its energy is the `fall_power` of pin Q related to RN, at 0.3 ns and 0.02 pF.

| Printed | Liberty entry of DFFR_X1 | Unit |
|---|---|---|
| `clk_min_pulse_width_high`, `clk_min_pulse_width_low` | `min_pulse_width_high`, `min_pulse_width_low` of pin CLK | ns |
| `rn_min_pulse_width_low` | `min_pulse_width_low` of pin RN, the larger of `rn_min_pulse_width_low_clk_low` and `_clk_high` | ns |
| `rn_rise_energy` | `rise_power` of pin RN at 0.3 ns | pJ |
| `rn_fall_energy` | `fall_power` of pin Q, related pin RN, at 0.3 ns and 0.02 pF | pJ |
| `clk_q_ref`, `rn_q_ref` | settled delays of the trials, `cell_rise` (CLK) and `cell_fall` (RN, CLK low) of Q at 0.025 ns and 0.02 pF | ns |
| `rn_q_ref_clk_high` | settled delay of the RN trials with CLK high, at most the `cell_fall` of Q from RN | ns |

The deck also prints each run's energies as `rn_rise_energy_clk_low` and so on, and one line for each pulse trial with its width and verdict.

```
mkdir -p build/dffr_second_opinion
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/dffr_second_opinion.sp build/netlists/DFFR_X1.spice build/dffr_second_opinion/
cd build/dffr_second_opinion && PDK=ihp-sg13g2 ngspice -b dffr_second_opinion.sp | tee dffr_second_opinion.txt
```

The 73 runs took 40 s on one thread of an otherwise idle machine, on commit c8fde35. `tests/test_dffr_second_opinion.py` runs the same deck. It expects each pulse width within 2.5 ps plus 2 % of the Liberty figure, because the characteriser bisects to 1.9 ps and the sweep steps by 2.5 ps, so both lie within one step above the same boundary. It expects the energies within 3 % and the settled delays within 3 %. It expects the Liberty's RN figure to be no shorter than either sweep's boundary less the same bound. It also checks that the other pulse widths lie outside each width's bound, and that the other RN edge and the neighbouring slews lie outside each energy's bound, so a swapped pin, level, edge or table point would not pass. The one exception is RN low against CLK low. At tt, in the run on commit c8fde35, the RN sweep with CLK high and the CLK low sweep both ended at 0.210 ns, and the Liberty's figures of that commit lie 1.9 ps apart, so a swap of those two lies within the bound, and the test lists that pair as a known miss.
