Design review
=============

The plan of olhvsynth was reviewed before any design work, and the change to per-type gate lengths
was reviewed again afterwards. Each finding below keeps its number (DR1 to DR11), the case that
showed it, its severity, the fix now in the design and the test or run that covers it. A finding
whose part is not built yet names the deliverable that will cover it, which stands in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Well, implant and thick-oxide edges fail in a lone row
     - INV_X1 alone between two taps, with diffusion 0.27 um from the rail edges and the layers ending at the
       outline, fails TGO.c (0.27 against 0.34), NW.c1 (0.27 against 0.62) and pSD.i1 (0.27 against 0.40).
     - high
     - NWell overhangs the VDD edge by ``NW_c1`` minus the end cap (0.35 um), pSD by ``pSD_i1`` minus the end
       cap (0.13 um), ThickGateOx both rail edges by ``TGO_c`` minus the end cap (0.07 um), all computed in
       ``olhvsynth/template.py``. TAP keeps ``NW_e1``, ``NW_f1``, ``pSD_c1``, ``pSD_b`` and ``TGO_a`` inside
       its own drawing.
     - ``tests/test_template.py`` (overhangs); signoff's drc and abutment on INV_X1 and TAP in ``make check``
   * - DR2
     - Fold-rounding fault invisible to LVS at one grid step
     - INV_X4 with Wp = 7.015 um loses 15 nm (0.21%) when the finger width is rounded down, so LVS passes and
       a fault built on it is never caught.
     - high
     - The planted fault rounds the finger count down instead (see DR12 for the form it takes in the 14-track
       row). The one-step case is a stated limit of the LVS check (``doc/spec.md``, Limits of the checks)
       and is caught by the fold's own tests.
     - ``tests/test_fold.py`` (drawn total within one grid step a finger, one step past a fold boundary);
       the fault itself is the deliverable ``fold_rounding``, which comes with INV_X4
   * - DR3
     - Rule-change study never reaches the DRC deck
     - The main deck merges a given table under its own default, and the thick-oxide rules are numbers in the
       extra deck, so a grown ``Gat_b1`` passes whether or not the copy was read.
     - high
     - Run the main deck with ``drc_json_default`` and ``drc_json`` both set to the copy, print the loaded value,
       fail on the fallback warning, use ``Act_b``, and check that the kit-table layout fails a grown copy. For an
       extra-deck rule, edit a copy of that deck by command and show the line.
     - not built yet: the deliverable ``rule_change``
   * - DR4
     - Characterisation over budget
     - 45 arcs with side states at 7 by 7 points and three corners make 6,615 transients, about 17 minutes on 2
       cores, with the budget already full.
     - high
     - 5 by 5 tables, 2 by 2 constraint tables with at most ten bisection steps, a 10 ps largest step, and a
       50 minute total.
     - The characterisation of INV_X1, XOR2_X1, MAJ3_X1 and TAP on commit cfbe908 (5 by 5 tables, 10 ps
       largest step): 122 s on 2 cores (``taskset -c 6-7``), in ``doc/spec.md`` (Timing views, Sign-off and
       time), with the estimate of about 8 minutes for the combinational cells of the list (DR52); the
       whole CI run on a clean clone of cfbe908, 502 s on five cores, in ``doc/spec.md`` (CI time). The
       constraint tables come with DFFR_X1 and DOMCARRY_X1.
   * - DR5
     - DOMCARRY inputs constrained to the wrong edge
     - With A = B = 1 and C = 0 the node discharges and Y rises; A falling during evaluation leaves Y high while
       the model gives 0, and setup and hold to the rising edge never flag it.
     - medium
     - ``precharge = "!CLK"``, setup to the rising and hold to the falling CLK edge, CLK to Y arcs for both edges,
       rising input arcs, a bench that drops A in mid-evaluation, and a keeper bench.
     - not built yet: ``DOMCARRY_X1``, ``domcarry_evaluate_drop``, ``domcarry_leakage``
   * - DR6
     - Width bound prices every gap as uncontacted
     - MAJ3_X1 and XOR2_X1 need contacts on their shared nodes, so the bound gave 11 sites against the 12 that a
       layout needs.
     - medium
     - A gap is uncontacted only where both its N and P nets are internal series nets, at most the smaller count
       of such nets; every other gap costs 2 ``Cnt_f`` + ``Cnt_a``. The placer already prices gaps this way.
     - ``tests/test_bound.py::test_maj3`` and ``test_xor2`` (the bound against the hand counts of
       ``doc/studies/width_bound.md``: 12 and 11 sites), ``test_one_device_past_a_break``,
       ``test_xnor2_the_other_way_round`` and ``test_never_above_the_placer``;
       ``tests/test_build.py::test_series_pair_shares_diffusion`` (a series N node beside a contacted P node
       takes the contacted pitch)
   * - DR7
     - Too few Metal1 tracks in the N to P gap
     - The 1.24 um gap leaves room for two tracks beside the gate contacts, while MAJ3_X1 needs three and FA_X1
       about five in their shared orders.
     - medium
     - Supply contacts sit at the rail side and other contacts at the gap side, so Metal1 also runs over the
       diffusions. The track count, with DFFR_X1 added (SR4), moved the row to 14 tracks and a 1.56 um NMOS
       row before the height was fixed.
     - ``doc/studies/track_demand.md``; ``tests/test_tracks.py::test_the_template_row_holds_every_study_cell``
   * - DR8
     - Mirror circuits placed in split columns
     - Separate P and N columns nearly double MAJ3_X1 (about 22 sites instead of 12).
     - medium
     - A mirror pull-up has the same graph and gate labels as its pull-down, so every column is shared; only a
       transistor without a partner of the other type leaves a column open on one side.
     - ``tests/test_place.py::test_maj3_shares_every_column_without_a_break`` (six shared columns, no break);
       MAJ3_X1 in ``signoff run signoff/olhv.toml`` (drc, lvs, abutment) at 12 sites
   * - DR9
     - Rule table holds areas, maxima and strings
     - A reader that snaps every value up and stops on any non-number fails on the kit's own file
       (``LBE_h`` is "No value").
     - medium
     - A typed list of the keys we use, checked and snapped on first use: a minimum up, a maximum down, an exact
       value off the grid is an error.
     - ``tests/test_rules.py`` (kit table loads, junk in an unused and a used key, 0.2475 to 0.250, 19.9975 to
       19.995, off-grid exact)
   * - DR10
     - Gate pitch assumed the NMOS length is the larger
     - With ``Gat_a3`` = 0.35 a PMOS contact lands 0.085 um from its 0.40 um gate against ``Cnt_f`` 0.11.
     - medium
     - Each column's pitch uses the longest gate in it.
     - ``tests/test_rules.py::test_pitch_follows_the_longer_gate`` (lengths unequal in both orders)
   * - DR11
     - Reader accepted a length that the template would not draw
     - An INV_X1 netlist with a 0.45 um PMOS would be drawn at 0.40 um and fail LVS by 11% on every PMOS.
     - low
     - Every device is drawn at the length its netlist gives, and a library test checks that the cells use the
       template's two lengths.
     - ``tests/test_netlist.py`` (PMOS at 0.45 um read and refused by the library check, NMOS at 0.40 um
       refused); ``tests/test_build.py::test_gates_are_drawn_at_the_netlist_length``

Review of the 14-track template
-------------------------------

The track count moved the row from the plan's 12 tracks to 14 and the NMOS row from 1.30 to 1.56 um.
That change was reviewed by one reviewer who had the plan, the earlier review and the changed files.
The reviewer ran the track study, a rebuild of INV_X1 and TAP, the project's tests, signoff's drc and
abutment on the built cells, and scratch scripts on ``fold``, ``free_rows`` and ``demand``, and read the
rest. The TAP geometry, the row bands, the tap distance, the NMOS row range and the one-step LVS limit
were found to hold.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - Fold-rounding fault crashes or changes nothing
     - Rounding the count down alone asks for two fingers of 3.0 um for a 6.0 um PMOS, which the fold refuses
       against the 2.54 um row, and a crash is no catch. With ``ng=3`` in the netlist the fold keeps three
       fingers and the layout does not change. Capped at the row, 5.10 um becomes 2 x 2.54 um, only 0.39% short.
     - high
     - The patch rounds the count down and caps the finger width at the row, on INV_X4's PMOS written with
       ``ng=1``: 7.2 um in three fingers of 2.40 um becomes two of 2.54 um, 29% short.
     - not built yet: the deliverable ``fold_rounding`` with ``INV_X4``; the rule is in its description in
       ``doc/spec.md``
   * - DR13
     - Free rows assume every finger fills its row
     - A narrower finger sits at the rail side, so its gap-side contact lands inside the row. With
       INV_X1-sized inverters (0.60 and 1.80 um) beside full-row clocked stacks, the 14-track row leaves
       N {3}, gap {5, 6}, P {11, 12}, and neither DFFR_X1 nor FA_X1 fits.
     - high
     - Narrower fingers only raise the demand, so 12 tracks stay ruled out. The count is run again on each
       cell's own finger spans and the placer's orders before DFFR_X1 and FA_X1 are drawn; if they do not fit,
       their fingers fill their rows or the row grows.
     - not run yet: the deliverable ``track_demand_widths``; the assumption is stated in ``doc/spec.md`` and
       ``doc/studies/track_demand.md``
   * - DR14
     - The synthesiser fills every contact position
     - ``contact_rows`` puts 4 contacts on a full 1.56 um finger and 7 on a full 2.54 um one, which leaves
       0 / 2 / 0 free rows. The XOR2 inner-contact fault drops one contact of several and LVS still passes.
     - medium
     - One contact row per node, at the rail side for supplies and at the gap side otherwise, wherever a cell
       needs Metal1 rows over its diffusion, with a test that counts contacts per node. The XOR2 inner node is
       drawn with one contact.
     - not built yet: the general router with ``XOR2_X1`` and the deliverable ``xor_inner_contact``; the
       current policy is stated in ``doc/spec.md``
   * - DR15
     - Split-column gate contacts collide on adjacent rows
     - In DFFR_X1's split columns, NMOS and PMOS gate contacts on rows 5 and 6 (2.10 and 2.52 um) leave their
       poly pads 0.12 um apart against ``Gat_b`` 0.18 and their Metal1 0.16 um apart against ``M1_b`` 0.18.
       Row 7 is 0.05 um from the PMOS diffusion against ``Cnt_e`` 0.14.
     - medium
     - The PMOS gate contact of a split column sits 0.48 um (``Cnt_a`` + 2 ``Cnt_d`` + ``Gat_b``) above the
       NMOS one, at 2.58 um, keeping 0.41 um ``Cnt_e`` to the PMOS row.
     - not built yet: ``DFFR_X1``; the position is in the row template table of ``doc/spec.md``

The same review found the study's file header, its assumptions and the deliverables table still giving the
12-track finger limits; they now describe fingers that fill the template's rows.

Second review
-------------

A second reading of the plan raised five cases (SR1 to SR5). None of the cells they concern is built
yet, so each rule went into the specification (``doc/spec.md``) and each case is an open row in
``signoff/pending``. Cases 1, 2, 3 and 5 were also run at schematic level on draft netlists written
inside the decks of ``benches/review/`` (commit ce6f932, ``PDK=ihp-sg13g2 ngspice -b DECK`` in a run
folder as ``benches/review/README.md`` describes). The drafts are not the library's cells, so these runs
say whether a case can happen, not what the final cells will do.

.. list-table::
   :header-rows: 1
   :widths: 6 26 24 26 18

   * - No.
     - Case
     - Schematic run
     - Fix in the specification
     - Open row
   * - SR1
     - DOMCARRY_X1 with A launched by the rising CLK: A falls 1 ns into evaluation, Y stays 1, and setup to the
       next rising edge and hold to the previous falling edge both pass.
     - Holds. At tt, Y is 3.300 V at 5 ns and at 9.9 ns and falls only after CLK does
       (``sr1_falling_input.sp``).
     - A falling input while CLK is high is a violation over the whole high phase, in Liberty and in Verilog.
     - ``project:timing:domcarry_falling_input``
   * - SR2
     - Rising input arcs and a rule that inputs are stable while CLK is high contradict each other, and a bench
       that sets C before CLK rises hides charge sharing with the node below C.
     - Y does not pulse at the draft sizes (at most 9.4 mV, at ss). The dynamic node loses 0.30 V at ss when C
       rises after CLK and nothing when C is set before it, so the early-C bench does hide the droop
       (``sr2_charge_sharing.sp``).
     - Inputs may rise once during evaluation and never fall; a setup of rising inputs to the falling CLK; the
       charge-sharing bench drives C rising after a cycle that emptied the node below it.
     - ``project:bench:domcarry_charge_sharing``
   * - SR3
     - MAJ3_X1's A to Y has two sensitising side states with different stacks; keeping only the slower one
       hides the faster path from hold analysis.
     - Holds. At ff, 3.6 V, -40 C the side states B = 1, C = 0 and B = 0, C = 1 give 129.8 and 115.1 ps
       rising and 167.7 and 183.6 ps falling (``sr3_side_states.sp``).
     - A ``when`` arc for every sensitising side state, unate cells too.
     - ``project:timing:side_state_arcs``
   * - SR4
     - No cell stores a bit, so counters and CRC registers cannot be built, and the row height was about to be
       fixed without a register in the track count.
     - not a simulation case
     - DFFR_X1 is in the cell list, with split-gate columns, a state function and register constraints; it is
       in the track-demand study.
     - ``project:cell:DFFR_X1``
   * - SR5
     - No corner pairs fast devices with high temperature, and no longest CLK-high time is given, so a keeper
       could be left out that a fast hot die needs.
     - Does not hold as stated. With CLK stopped high for 100 s, the dynamic node ends at 3.517 V at ff,
       3.6 V, 125 C but at 2.058 V at the locked ff corner (-40 C), where Y reaches 0.30 V. The longest
       CLK-high time is still unbounded (``sr5_leakage.sp``).
     - The leakage bench runs with CLK stopped high at the three corners and at ff, 3.6 V, 125 C, and either a
       keeper holds or the datasheet states a longest CLK-high time.
     - ``project:bench:domcarry_leakage``

Review of the first landing
---------------------------

Review runs on cells of other widths and shapes than INV_X1 and TAP found layouts that break the kit's
rules and netlists that built when they should not. Each case below is now a test. The layout cases
(``tests/cases/layout/``, ``tests/cases/arrays/``) are built by ``make cases`` and judged by
``signoff run signoff/cases.toml --only lock,drc,abutment,lvs,pex,lef`` in ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - Signal Metal1 too close to a rail
     - Inverters with (Wn, Wp) = (0.985, 0.54), (1.44, 0.335) and (0.30, 0.50) um failed M1.b (0.18 um): Y's
       contact column kept its 0.05 um end cap below the lowest contact and ended 0.14 um above the VSS rail,
       or as close below the VDD rail. Built from the committed code of 9059598, the case set fails the same
       way on 15 of its inverters.
     - high
     - A signal net's Metal1 keeps ``M1_b`` from the rail edge. The rail-side contact takes its ``M1_c1`` end
       caps sideways where the usual cap would come closer, and a contact that is closer still is left out.
     - 30 generated inverters at every contact-count step and a grid step either side, for both types, with
       ``Act_a`` and the full rows, and the three review cases, in ``signoff/cases.toml``;
       ``tests/test_route.py`` (end cap at, just past and well past the limit, at both rails, and no contact
       left)
   * - DR17
     - Fingers below 0.30 um could not be drawn
     - A 0.185 um finger stopped the build with "a 185 nm diffusion cannot hold a contact", naming neither
       cell nor device. DOMCARRY_X1's keeper and DFFR_X1's feedback stages need such widths.
     - medium
     - Below ``Cnt_a`` + 2 ``Cnt_c`` the diffusion widens to a contact landing from the rail side, and the
       contact sits ``Gat_d`` + ``Cnt_c`` from the gate, as the kit's own narrow devices do. A column takes the
       larger distance on both types so that its N and P contacts of one net line up (a 0.15 um NMOS under a
       1.665 um PMOS otherwise put Y at two positions). The reader refuses a finger one grid step below
       ``Act_a``, and every router error names the cell and the net or device.
     - inverter cases at 0.15, 0.155, 0.20, 0.25 and 0.295 um of both types in ``signoff/cases.toml``;
       ``tests/test_place.py`` (distances beside a narrow and a wide finger, aligned contacts);
       ``tests/test_netlist.py`` (0.145 um refused, 0.15 um read, ``ng=2`` at 0.30 and 0.29 um)
   * - DR18
     - TAP's pSD window left slivers beside a staggered TAP
     - A TAP beside the TAP of the next row, mirrored about the shared VDD rail and one site over, left pSD
       0.12 um wide (pSD.a asks for 0.31 um) at x 1.14 to 1.26 um, y 5.75 to 6.01 um. The window ran through
       the whole pSD band, so any offset between 0.36 and 0.67 um failed. The abutment sampler of the
       library's run never drew that pair.
     - high
     - The window ends ``pSD_d1`` past the N+ tie, unless a strip narrower than ``pSD_a`` would remain. The
       GDS writer also wrote each merged shape by its hull, which would have filled the window of the pSD
       ring that this leaves; a shape with a hole is now written in pieces.
     - TAP_STAGGER (the pair itself, as an array cell) in ``signoff/cases.toml``, which fails pSD.a on the
       old TAP; ``tests/test_draw.py`` (window bounds, a strip at and one grid step below ``pSD_a``, the
       written GDS keeps the tie out of pSD)
   * - DR19
     - A gate on a supply built without error
     - ``MN0 Y VDD VSS VSS sg13_hv_nmos w=1.3u l=0.45u`` built. The gate contact was never joined to the rail,
       so LVS saw a floating gate, M1.d failed on the stub and the stub went into VDD's LEF pin.
     - medium
     - The reader refused a gate on VDD or VSS until the router could strap a gate to its rail. The general
       router now joins such a gate contact to its rail like any supply terminal, and the reader accepts it.
     - INV_GATE_ON_VDD and INV_GATE_ON_VSS (moved to ``tests/cases/layout``) in ``signoff/cases.toml``
   * - DR20
     - A pin that needed a jog stopped the build
     - A cell whose output is one NMOS drain of 0.60 um stopped with "no Metal2 track reaches a pin for Y",
       because its Metal1 (0.44 to 0.70 um) lies between the two pin rows that the rails allow and the pin
       step only took a pad that already overlapped the net.
     - low
     - First a Metal1 jog from the net to the nearest clear pad. Since the general router, a pin is a terminal
       group of its net: it may stand on any Metal2 track over any two rows where a Via1 fits, and the router
       joins it like any other terminal.
     - ODN_X1 (open-drain pull-down, 0.60 um) in ``signoff/cases.toml``;
       ``tests/test_route.py::test_pins_stand_on_metal2_tracks_over_two_rows_where_a_via_fits`` and
       ``test_every_signal_port_gets_one_pin_on_a_track``
   * - DR21
     - Names used twice were accepted
     - ``.SUBCKT DUP A A Y VDD VSS`` built, with two identical PIN statements in its LEF. A device name used
       twice was only stopped later by the router.
     - low
     - The reader refuses a port named twice (ignoring case, as signoff compares ports) and a device named
       twice (ignoring case, as SPICE does), with the cell and line.
     - ``tests/cases/DUP_PORT``, ``DUP_PORT_CASE`` and ``DUP_DEVICE`` in ``tests/test_netlist.py``
   * - DR22
     - Diffusion step between fingers of unequal width
     - Two inverters sharing VSS, with a 0.15 um and a 1.56 um NMOS, failed Act.c (0.23 um drain/source
       extension) once the narrow fingers of DR17 were drawn: the wider finger's diffusion ended at the
       shared contact, 0.19 um past its gate. Before that, the wider finger's box ran 25 nm under the next
       gate. No earlier cell had unequal neighbours on one strip.
     - medium
     - A wider finger runs on to ``Gat_d`` short of its neighbour's gate, and placement leaves at least
       ``Act_c`` + ``Gat_d`` between two gates whose fingers differ in width, also at an uncontacted series
       node, where ``Gat_b1`` alone would leave 0.18 um.
     - DUAL_N0150_N1560_P2540_P0150, DUAL_N0200_N0640_P0300_P0295 and DUAL_N1560_N1560_P0150_P0155 in
       ``signoff/cases.toml``; ``tests/test_place.py`` (series gap with equal and unequal fingers in both
       orders); ``tests/test_route.py`` (where a finger ends beside a wider and a narrower neighbour, NMOS and
       PMOS)

Review of the layout repairs
----------------------------

The repairs above added placement rules (the contact distance of a whole column and the gap at a step in
diffusion width), so one fresh reviewer, who had the specification, the review table and the change of
commit 56d588f, built several hundred cells of other shapes in a scratch folder (stacks of up to three
fingers in every order of narrow and wide, shared outputs, two and three inverters side by side, longer and
odd gate lengths, staggered TAP arrays and changed rule tables) and judged them with ``signoff run --only
drc,lvs,lef,abutment``. None of the repairs drew a violation at the template's gate lengths. The findings
below are older faults that the new shapes reached, and each is now a layout case or a test. pex, and LVS of
the reviewer's array cells, were not run.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - A pin pad that only just overlaps its net
     - An open-drain NMOS stack of two 0.64 um fingers built without error and failed M1.a at Y's pin: the
       pad overlapped the output column by 20 to 30 nm in x and the column ended 155 nm inside it, leaving
       two inner corners 0.156 um apart. Open-drain PMOS stacks at five widths failed the same way.
     - high
     - First a pad was taken only where it joined the net without a new notch or neck. Since the general
       router, a pin is a whole Via1 landing on nodes of the routing grid, joined by the grid's wires, and
       Metal1 of one net closer than ``M1_b`` to itself is filled in.
     - ODN2_X1 in ``signoff/cases.toml``
   * - DR24
     - A PMOS gate longer than the NMOS gate failed Gat.c
     - An inverter with a 0.50 um PMOS gate over a full 2.54 um PMOS row failed Gat.c at y = 3.035 um:
       the poly always narrowed ``Gat_d`` below the PMOS diffusion, so the longer PMOS gate's full width
       ended 70 nm past its diffusion.
     - medium
     - The poly of a shared column narrows beside the shorter gate, ``Gat_d`` from that gate's diffusion,
       whichever type it is.
     - INVL_P0500 in ``signoff/cases.toml``; ``tests/test_build.py::test_gatpoly_narrows_beside_the_shorter_gate``
   * - DR25
     - Gate lengths of an odd number of grid steps put contacts off the grid
     - An NMOS at 0.455 um or a PMOS at 0.405 um put the gate centre on a 2.5 nm half-step, so the gate
       contact and the other type's poly were drawn off the 5 nm grid.
     - low
     - The gate centre stays on the grid and the left half of an odd length takes the odd step.
     - INVL_ODD (0.455 and 0.405 um over 0.15 and 0.295 um fingers) in ``signoff/cases.toml``;
       ``tests/test_place.py`` (halves and an odd-length placement on the grid)
   * - DR26
     - Bent jogs started only from the middle of a piece
     - An open-drain PMOS stack of two 0.64 um fingers, and single devices with gates of 0.50 to 0.70 um,
       stopped with "no Metal2 track reaches a pin": every one-bend jog left a notch. Many random pairs of
       inverters side by side stopped the same way for their second input.
     - low
     - First more jogs (straight legs and one-bend routes), which still left two full-row inverters side by
       side (1.56 and 1.56 um NMOS, 2.54 and 2.00 um PMOS) without a pin for B. Since the general router,
       pins are routed together with the nets, and that pair gets its pins too.
     - ODP2_X1, DUAL_N0295_N0300_P0150_P2540 and DUAL_N0640_N0155_P2000_P0250 in ``signoff/cases.toml``;
       ``tests/test_build.py::test_two_inverters_side_by_side_get_their_pins`` (the full-row pair included)
   * - DR27
     - An internal net with one terminal was read
     - A second NMOS whose drain Z is neither a port nor used elsewhere built, and its lone contact column
       (0.0496 um2) failed M1.d.
     - low
     - The reader refuses a source or drain net that is not a port, no gate, and on no other device.
     - ``tests/cases/INV_DANGLING_DRAIN`` in ``tests/test_netlist.py``
   * - DR28
     - Nets spelled as a supply in another case were read
     - A stack that reached VSS through a net written ``vss`` built, and LVS failed because netgen takes
       ``vss`` and ``VSS`` as one net.
     - low
     - The reader refuses two spellings of one net that differ only in case, as DR21 does for ports and
       devices.
     - ``tests/cases/INV_SUPPLY_CASE`` in ``tests/test_netlist.py``
   * - DR29
     - TAP's window fell back to the whole band
     - With ``pSD_a`` above 0.37 um in a copy of the rule table, TAP's window ran through the band again
       and brought back the sliver of DR18 beside a staggered TAP.
     - low
     - A window that cannot close inside the band stops the build with TAP and the pSD left named.
     - ``tests/test_draw.py::test_a_window_that_cannot_close_stops_the_build`` (at and one grid step past
       ``pSD_a``, at both ends of the band)

Review of the set-up and structure repairs
------------------------------------------

The set-up and structure repairs moved the code into folders (``olhvsynth/layout``, ``olhvsynth/views``,
``olhvsynth/studies`` and ``checks``), gathered the kit's facts in ``olhvsynth/kit.py`` and the shared
geometry in ``olhvsynth/layout/geometry.py``, let ``make`` bootstrap its own uv and added the placer
benchmark with a count limit in the placer. One fresh reviewer, who had the specification, the review
table and the change from commit ce88788 to 619c431, built every cell and layout case with both commits and
found the GDS, LEF and printed tables byte-identical, apart from the timestamps in ``TAP_STAGGER.gds``
(DR38). The reviewer also ran ``make`` and ``make check`` on fresh clones with an empty HOME and a Python
3.12 interpreter without pip or uv, interrupted first installs, and checked the 19 benchmark netlists
against their functions at switch level. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR30
     - The placer's limit refused every six-column cell
     - ``tests/cases/placer/C06_MAJ3.cdl`` (the mirror carry with its output inverter) placed in about 25 s
       before the limit, and stopped after 13 s with an untrue "cannot order 6 columns" after it. Six
       columns of N and P fingers need 6! x 4^6 = 2,949,120 orders, above the limit of 1,500,000.
     - medium
     - The placer works out its exact count before the search and refuses a cell over the limit at once,
       with the count, the columns and the limit. The limit is 3,000,000, so every six-column cell places,
       and ``--placer-limit`` raises it.
     - ``tests/test_place.py`` (the hand count, a limit equal to the count and one below, seven columns
       refused and six accepted at the default, the command line and the option)
   * - DR31
     - An environment could be left without bytecode
     - A first ``make`` interrupted while packages were compiled, or a ``.venv`` made before the change,
       was completed by a later ``make`` with 116 and 0 ``.pyc`` files instead of 11,380, and
       ``make cells`` took 10 to 12 s instead of 5 s.
     - medium
     - After the installs, ``compileall`` compiles whatever has no bytecode (it leaves out aenum's Python 2
       module, which Python 3 never imports).
     - Makefile probe run on a clean clone (below the table)
   * - DR32
     - The pinned versions were no prerequisites
     - Changing ``UV_VERSION`` or the ihp-gdsfactory pin in the Makefile gave "Nothing to be done for
       'venv'".
     - low
     - Each environment's stamp file names its pins, so a changed pin makes a new stamp and a rebuild.
     - Makefile probe run
   * - DR33
     - A killed first ``make`` left a broken uv
     - A SIGKILL while pip wrote uv into ``.tools`` left a file that was not executable, and every later
       ``make`` failed with "Permission denied".
     - low
     - The uv stamp is written last, and its recipe removes ``.tools`` first, so an interrupted install
       starts again.
     - Makefile probe run
   * - DR34
     - ``PYTHON312`` was not checked
     - ``make PYTHON312=/usr/bin/python3`` built the library on Python 3.13.
     - low
     - Both environment recipes stop unless the interpreter is Python 3.12.
     - Makefile probe run
   * - DR35
     - A figure's row could name no evidence
     - A figure row whose evidence path did not exist passed the deliverables check.
     - low
     - A figure whose evidence path is missing is reported. Taking a row out of both the table and
       ``signoff/pending`` still passes, as it does for every kind of deliverable.
     - ``tests/test_deliverables.py::test_a_figure_whose_evidence_is_missing_is_reported``
   * - DR36
     - The benchmark's run named a commit that cannot run it
     - The table in the specification came from a working tree with the benchmark not yet committed, and
       the reviewer's times were 1.3 to 1.9 times longer.
     - low
     - The table is run again with ``make bench`` on a clean clone of a committed tree, and its spread
       between runs is stated.
     - The Placer benchmark section of the specification
   * - DR37
     - Kit facts outside the kit module
     - ``tests/cases/arrays/arrays.py`` typed the boundary layer as (189, 4), and without ``PDK_ROOT`` the
       template looked for the technology LEF at a relative path.
     - low
     - The array writer takes the boundary layer from the kit's layer map, and every kit file is found
       through ``olhvsynth.kit``, which names the file that cannot be found without ``PDK_ROOT``.
     - ``tests/test_kit.py``
   * - DR38
     - ``TAP_STAGGER.gds`` changed from run to run
     - Two runs of ``tests/cases/arrays/arrays.py`` on the same TAP gave GDS files that differed in their
       header timestamps.
     - low
     - The array writer leaves the timestamps out.
     - ``tests/test_layout_cases.py::test_tap_stagger_is_the_same_bytes_each_run``
   * - DR39
     - The benchmark took a folder or an empty cell
     - A folder given as a netlist gave "no such netlist", and ``cells/TAP.cdl`` gave a "finished, 0
       sites" row.
     - low
     - Both stop the benchmark with the file named, and the netlist reader refuses a folder as such.
     - ``tests/test_placer_benchmark.py`` (folder and no-device cases);
       ``tests/test_netlist.py::test_a_folder_is_no_netlist``

The Makefile probe was run on a clean clone of commit cca45b6 with an empty HOME and ``PYTHON312`` set to
a Python 3.12.1 virtual environment made ``--without-pip``, so that neither uv nor pip was in the
interpreter. ``make`` passed in 39 s and left ``git status`` clean, with 11,381 ``.pyc`` files in
``.venv``. With every ``.pyc`` file and the stamp deleted, ``make venv`` brought back all 11,381. With
the uv stamp deleted and ``.tools/bin/uv`` overwritten by a file that is not executable, ``make venv``
installed uv 0.13.15 again, and a second ``make venv`` had nothing to do. ``make -n venv`` with
``UV_VERSION=0.13.14`` or ``IHP_GDSFACTORY=ihp-gdsfactory==2.0.0`` listed the installs again, and
``PYTHON312=/usr/bin/python3`` (Python 3.13.5) stopped with "is not a Python 3.12 interpreter". ``make
check`` then passed on the same clone. An interrupt in the middle of an install was not repeated.

Review of the general placer and router
---------------------------------------

The general placer (stages, a branch and bound for each stage and a chain of the stages), the width
bound and the PathFinder router replaced the exhaustive placer and the first router, and pins became
terminals of the router. One fresh reviewer, who had the plan, its review, the specification and the change
from commit 617188a to 8e8ba24, built twenty cells of shapes that the project had not built (folded devices,
fingers at ``Act_a``, unequal stacks, lone columns, a six-deep stack, seven ports, transmission gates,
long chains of stages, tie cells) and judged them with signoff's drc, lvs, lef and abutment. Every layout
was clean. The reviewer also built six cells under two hash seeds and found identical GDS and LEF,
compared the placer with a search over every order on small cells, and applied both planted faults to
copies. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR40
     - Tie cells came out wider than their layout needs, and the bound above a real layout
     - A TIEHI of a diode-connected NMOS (gate X on its own drain) and a PMOS on X built at 5 sites. The two
       devices share no diffusion, so they fell into two stages, and gate X took two lone columns; one shared
       column gives a clean 3-site cell. The bound paired within stages too and gave 5.
     - medium
     - Where a gate has more NMOS than PMOS fingers in one channel-connected group and more PMOS than NMOS
       in another, those groups form one stage, so that the lone fingers share columns. The bound counts the
       columns of each gate over the whole cell.
     - ``tests/test_place.py::test_a_tie_cell_shares_one_column`` and the merge cases beside it;
       ``tests/test_bound.py::test_a_tie_cell`` and ``test_never_above_every_order_of_a_small_cell``
   * - DR41
     - Many small stages ran out of the search limit
     - Twelve inverters in series stopped at the limit of 1,000,000 search nodes after 5 s; they needed
       1,788,860, against 81,274 for the 20-column C20_FA_MAJ3.
     - medium
     - The chain of the stages is worked out by dynamic programming over the stages still to place and the
       end of the last one, and a best-first walk takes the chains in the same order of cost and ties as
       before. Twelve and sixteen inverters now need 8,844 and 18,148 nodes.
     - ``tests/test_place.py::test_a_long_chain_of_inverters_places_well_within_the_limit`` and
       ``test_the_chains_are_the_first_of_every_chain_in_cost_and_then_junction_order``
   * - DR42
     - The routing section gave the router's constants twice, and differently
     - One paragraph said 40 passes, growth by half and 1 um of history, the next 60 passes, 40% and 2 um,
       which the code has.
     - medium
     - The first paragraph names the costs without numbers and the constants are given once.
     - The Routing section of the specification
   * - DR43
     - The placer benchmark section described the exhaustive placer
     - At 8e8ba24 the section still gave n! orders, a limit of 3,000,000 orders and C06_MAJ3 stopping in the
       router, none of which the code does.
     - medium
     - The section describes the branch and bound and holds the table of ``make bench`` on a clean clone of
       8e8ba24.
     - The Placer benchmark section of the specification
   * - DR44
     - The width bound study ended in a placeholder
     - At 8e8ba24 the section Library of ``doc/studies/width_bound.md`` held only the word RESULTS.
     - medium
     - The table of the CI run on 8e8ba24 stands there.
     - ``doc/studies/width_bound.md``
   * - DR45
     - A paragraph on pin access described the old pin step
     - Limits of the checks still said that pins are given port by port after routing.
     - low
     - The paragraph says how the case failed then and that pins are now routed with the nets.
     - Limits of the checks in the specification
   * - DR46
     - The planted faults did not reach the router's own repairs
     - Neither fault touched the filling of same-net gaps, the supply contacts or the growth of small pieces,
       so a regression there would be caught only by the cells' own DRC. ``gate_spacing`` also rests on
       MAJ3_X1 alone, because XOR2_X1's order has no gap that both types leave uncontacted.
     - low
     - A third fault, ``gap_fill``, leaves same-net gaps unfilled; MAJ3_X1 and XOR2_X1 then fail M1.b. The
       supply fill and the growth of small pieces remain without a fault. No library cell needs the growth,
       and a cell without the supply fill only has fewer contacts, which no check of the drawn layout fails.
     - ``gap_fill`` in ``signoff/olhv.toml``

Review of the characteriser
---------------------------

The characteriser and the timing views (commit da70ec8) add a step that the plan had and one change
against it: the cells are signed off on the netlist of ``signoff extract`` with ``pre_layout=1``, not on
that netlist as written. One fresh reviewer, who had the plan, the issue, the specification and the
change, ran the characteriser on probes of shapes that the library does not have yet (a 28-transistor
mirror full adder, a bidirectional pin, an input that switches nothing, a tie cell, a slow cell), read
the committed Liberty into OpenSTA and the Verilog into Yosys and Icarus, and extracted INV_X1 again in
Magic with the Metal1 over its devices removed. The reviewer found the ``pre_layout=1`` netlist sound:
Magic's capacitance from Metal1 to gate over the channel is 45 aF on INV_X1 (0.7% of its input
capacitance), which is all that the two count twice, and nothing in Magic's netlist stands in for the
0.1 um shorter charge length of the PMOS under ``pre_layout=0``. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR47
     - OpenSTA could not compute power from the Liberty
     - ``report_power`` on one INV_X1 with the committed tt Liberty stopped with "Critical 226 ...
       unsupported table axes", because the energy template named ``input_net_transition``. Signoff's
       liberty check only reads the file.
     - high
     - The power template names ``input_transition_time``.
     - ``tests/test_sta_views.py`` (timing and power of three cells on every committed Liberty, no warning);
       ``tests/test_liberty.py::test_templates_name_the_variables_each_table_kind_takes``
   * - DR48
     - Yosys's ``read_verilog -specify`` refused the models
     - MAJ3_X1.v and XOR2_X1.v failed on ``ifnone``, and INV_X1.v warned that its fractional ns delays
       became strings. The test read the models without ``-specify``.
     - medium
     - The default arc of an input with conditional paths gets no path (the conditional paths cover every
       state that switches the output), and delays are whole ps under a 1 ps timescale.
     - ``tests/test_verilog.py::test_yosys_reads_the_models`` with and without ``-specify``, no warning
   * - DR49
     - A cell with two outputs counted each event's energy twice
     - In a mirror full adder probe, rising A under ``B & !CI`` wrote 0.093 pJ under S and 0.089 pJ under CO,
       each the whole cell's energy, and OpenSTA's internal power fell from 35.5 to 21.6 uW with CO's groups
       removed.
     - medium
     - One deck for each event (an input switching under one state of the others), which loads every
       output and times every output that it switches. Its energy is written under the first of them only.
     - ``tests/test_characterise.py`` on INVBUF_X1 (Y = !A, Z = A) through ngspice;
       ``tests/test_arcs.py::test_an_event_that_switches_two_outputs_is_one_event``;
       ``tests/test_measure.py::test_two_outputs_of_one_event``
   * - DR50
     - Two cell shapes ended in a Python traceback after all their runs
     - An inverter with its output marked B ended in ``KeyError: 'Z'`` in the Liberty writer, and a cell
       whose function never depends on input B in ``KeyError: 'B'``.
     - medium
     - Both are refused before any run, with the cell, the pin and the reason.
     - ``tests/test_characterise.py`` on INVIO_X1 and UNSENS_X1
   * - DR51
     - A failed deck did not stop the pool, and its message did not name the deck
     - A simulator that failed at once on the first of six 3 s jobs on two workers raised after 9 s; a cell
       that did not settle was reported as ``point_0_4.txt, falling input``. The worker count came from
       ``os.cpu_count()``, which gave 8 under ``taskset -c 0-1``.
     - medium
     - The pool takes results as they finish and is stopped at the first failure; a measurement names the
       waveform's whole path (corner, cell and event); the default worker count is the process's cores.
     - ``tests/test_simulate.py::test_the_first_failure_stops_the_jobs_still_waiting``
   * - DR52
     - The whole cell list takes about the whole characterisation budget
     - On 2 cores the four cells took 107 s and the full adder probe 440 s in 54 decks, so the
       combinational cells of the list need about 610 s against the plan's 10 minutes, before DOMCARRY_X1
       and DFFR_X1.
     - medium
     - Events cut the full adder's decks from 18 to 12 for each corner. The estimate stands in the
       specification (Timing views, Sign-off and time), and a step that outgrows its share is made cheaper
       when FA_X1 lands.
     - The characterisation time in the specification; not yet met for the whole list
   * - DR53
     - Energies were rounded to 0.3 fJ at ss
     - The operating point charged the 1 pF integrators to the leakage times 1e15 ohm (65,081 V in XOR2_X1
       at ss), where the nine printed digits resolve 0.1 fC.
     - low
     - The integrators start from 0 V (``.ic``).
     - ``tests/test_characterise_setup.py::test_deck_fixes_the_step_threads_and_seed``
   * - DR54
     - A cell without inputs got no leakage
     - A TIEHI probe had no ``cell_leakage_power``, so the library default of 0 applied.
     - low
     - One operating point, written as ``cell_leakage_power`` without states.
     - ``tests/test_characterise_setup.py::test_a_cell_without_inputs_has_one_leakage_state``;
       ``tests/test_liberty.py::test_a_cell_without_inputs_has_no_leakage_state_groups``
   * - DR55
     - The netlists could be mixed up without a message
     - ``signoff extract signoff/olhv.toml INV_X1``, as the benches' README said, copied the project's
       ``pre_layout=1`` netlist into ``build/extracted``, so the FO4 split measured the wrong variant; the
       characteriser read ``build/extracted`` by default and never checked ``pre_layout``.
     - medium
     - The README runs ``signoff extract`` with ``-D netlist=``, the characteriser reads ``build/netlists``
       by default and refuses a device that does not say ``pre_layout=1``.
     - ``tests/test_prelayout.py::test_the_characteriser_refuses_a_netlist_without_the_models_capacitance``;
       ``tests/test_characterise.py::test_a_missing_netlist_is_refused``
   * - DR56
     - ``make lib`` rebuilt far more than it needed
     - After ``touch olhvsynth/views/verilog.py``, ``make -n lib`` listed the cells, the extraction and the
       whole characterisation, because the layout's sources took in every module.
     - low
     - The layout's sources leave the characteriser and the timing views out, the Verilog has a target of its
       own, and the extraction depends on the ``pre_layout`` step.
     - ``make -n lib`` after touching ``olhvsynth/views/verilog.py`` lists only the Verilog writer
   * - DR57
     - The Liberty did not state its input waveform
     - The header gave thresholds only.
     - low
     - A comment in the header states the straight ramp and how its length follows from the transition.
     - ``tests/test_liberty.py::test_header_states_the_input_waveform``
   * - DR58
     - The documents were out of step with the change
     - Three files cited a specification section that did not exist, CI time still said that nothing was
       characterised, and the rule for ``max_transition`` and ``max_capacitance`` stood only in a test.
       Nothing checked that an output at the largest load stays within ``max_transition`` (2.02 ns for
       XOR2_X1 at ss against 2.5 ns).
     - low
     - The citations name Timing views, the rule is in the specification, and the CI time comes from this
       change's run. The plan still says that the characteriser simulates the netlist of ``signoff
       extract``; the specification gives the change and its reason.
     - ``tests/test_lib_views.py::test_no_output_transition_leaves_the_input_range``
   * - DR59
     - The check of ngspice's output was broad, and a run has no limit
     - The words it looks for also matched the echoed title, which holds cell and pin names. A leakage deck
       with ``itl2=2`` did not finish.
     - low
     - The lines that echo the title are left out of the check. No limit was added: the project limits
       work by count, not by seconds, and ngspice stops a transient whose step becomes too small by itself.
     - ``tests/test_simulate.py::test_a_title_that_names_error_is_no_trouble``; a run that never ends
       remains possible

Review of the routed block
--------------------------

The routed block (commits 4d77de1 and c36681c) adds the filler cells, BUF_X2, the OpenROAD-flow-scripts
platform, the block with its model and testbench, and the tap check of the routed DEF. BUF_X2 came earlier
than the plan had it, because the flow's resizer and clock tree step stop without a buffer. One fresh
reviewer, who had the plan, the specification and the change, ran the flow in a copy at core utilisations
of 20 to 60%, put 1,315 floorplans (core widths of 4 to 130 um, 1 to 5 rows) through ``cut_rows``,
``tapcell``, ``pdn.tcl`` and the tap check, ran signoff's ``routed`` on three of the builds, checked the
access of every pin on the Metal2 tracks in every orientation, and compared the routed netlist with the
written one. The tap policy, the tracks and pin access, the fill of every row, the joined supplies, the
testbench's coverage and the planted fault's claim were found to hold. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR60
     - The platform overrode a design's own settings
     - A design config that set ``MAX_ROUTING_LAYER = Metal3``, ``DONT_USE_CELLS = BUF_X2`` and
       ``FILL_CELLS = FILL1`` got Metal4, ``TAP FILL1 FILL4`` and ``FILL4 FILL1``, because the flow reads the
       platform after the design and the platform assigned with ``=``.
     - medium
     - The platform sets those variables, the pin layers and its scripts with ``?=``, and adds its
       ``DONT_USE_CELLS`` with ``+=``.
     - ``tests/test_platform.py::test_design_settings_win_over_the_platform``
   * - DR61
     - The power grid stops on a small core
     - ``pdn.tcl`` stopped with PDN-0185 on every core narrower than 19.68 um and on every core of 1 to 3 rows
       up to 55.2 um wide.
     - low
     - Not changed: the least core (about 19.7 um by 4 rows) is stated in the specification's Routed block
       section. A block that small would need straps on another pitch.
     - the reviewer's sweep on commit 4d77de1 (a scratch script that was not kept); no test
   * - DR62
     - The tap check misjudged rows cut round a macro
     - Two rows at y = 0, from x = 0 to 19.2 um and from 48 to 67.2 um, each with a TAP at both ends, gave
       "ends at x = 19200 but its last TAP ends at x = 67200", because TAPs were given to rows by height
       alone.
     - low
     - A TAP belongs to the row whose span holds it.
     - ``tests/test_block_taps.py::test_rows_cut_at_one_height_keep_their_own_taps``
   * - DR63
     - The first and last rows carry more taps than the pitch needs
     - ``tapcell`` places the boundary rows' taps 17.28 um apart against 36.48 um in the inner rows, so 4 of
       the block's 31 TAPs (45 um2, 2.8% of the cell area) are surplus.
     - low
     - Not changed: the cost is stated in the specification. Placing the inner taps with our own loop
       would remove it.
     - the run on commit c36681c (``make block``); no test
   * - DR64
     - Nothing checked that the routed netlist keeps the block as written
     - The flow's floorplan still runs ``repair_timing`` and its placement ``repair_design``. Nothing had
       triggered them, but nothing would have noticed a buffer added or removed.
     - low
     - A test compares every instance of the routed netlist, with its cell and connections, with the
       written netlist.
     - ``tests/test_block_sim.py::test_routed_netlist_keeps_every_instance_as_written``
   * - DR65
     - The platform worked only through ``make block``
     - ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk print-PLACE_SITE`` stopped with
       "OLHV_TAP_PITCH is not set".
     - low
     - The platform takes the pitch from ``olhvsynth.block.tap_pitch`` when it is not given, and
       ``tapcell.tcl`` stops if it is still empty when the taps are placed.
     - ``tests/test_platform.py::test_platform_defaults``
   * - DR66
     - The core utilisation leaves the taps out
     - At 60% the floorplan reported 67% and 81% after the taps, and detailed placement stopped with
       DPL-0036.
     - low
     - Stated in the specification (about 28% of the cell area at this size). The block asks for 40%.
     - ``make block`` in ``make check``
   * - DR67
     - The specification was out of step with the change
     - CI time still said that the block was not built, and two figures named no run yet.
     - low
     - The CI time and the figures come from the run on the commit that closes the change.
     - read at each review; no test
   * - DR68
     - The block step could not take a changed rule table
     - ``make block`` ran the tap pitch and the tap check without ``--rules``, so the rule study could
       not move the block's taps with a copy of the table. ``tap_pitch --rules`` on a copy with ``LU_a`` =
       10 um printed 17.76.
     - low
     - ``make block RULES=FILE`` passes the copy to both.
     - the rule-change study, which is still open in ``signoff/pending``

Review of the register plan
---------------------------

The plan's own design review ("Review of the register plan") gives three findings on DFFR_X1, made
before any work on the cell with short ngspice runs on a probe of the same structure. They keep their
numbers (SQ1 to SQ3) here, with how the register as built (commit ce45f43) covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SQ1
     - The budget left out the register's constraint searches
     - About 27 bisections a corner of 11 transients each, plus about 100 delay runs, so about 1,190
       transients over three corners that the plan's 3,400 did not hold, and signoff re-simulates 180 to
       960 more.
     - medium
     - Searches start from the neighbouring point's bracket with 7 steps (10 for a first point), the delay
       tables' CLK to Q is the reference, and the register's time is recorded with its core count. Runs
       whose deck and netlist are unchanged keep their results, so signoff's one-worker fault copies do
       not characterise the register again.
     - the register line of CI time in ``doc/spec.md``; ``tests/test_simulate.py`` (kept runs)
   * - SQ2
     - "30% short" misread for negative and near-zero constraints
     - Removal in the probe at tt is about -215 ps; a point 30% short of it, -150 ps, still works.
     - medium
     - The stated value is the last passing trial of the bisection, at 10% push-out of CLK to Q or failed
       capture, never padded. The search works on values of both signs, and DFFR_X1's removal at tt is
       -180 ps at the first table point. Signoff's arcs check runs the cell at each stated value and
       short of it.
     - ``tests/test_bisect.py`` (boundaries of both signs, the step count, a trial that never crosses);
       signoff's arcs on DFFR_X1 at tt, ss and ff
   * - SQ3
     - A clear only in the clocked feedback lifts Q on each clock edge during reset
     - RN low with D = 1 and a running clock lifted Q to 0.23 V at ff, 0.32 V at tt and 0.37 V at ss in
       the probe.
     - medium
     - D enters through a NAND with RN, the master has an unclocked clear (MP8) and the slave a NAND-type
       forward gate. The bench ``benches/dffr_reset.sp`` holds RN low with D = 1 for ten clock cycles.
     - the ``[[spec]]`` row ``dffr_reset_q`` (Q below 10% of VDD) at tt, ss and ff in ``signoff run``

Review of the register
----------------------

The register (commit ce45f43) adds a state table to the settings, a second kind of characterisation with
bisected constraints, the views of a register, a bound that counts the breaks of same-gate pairing and the
reuse of finished ngspice runs. One fresh reviewer, who had the plan, its register review, the
specification and the change, worked in a copy: ran the characteriser against a changed kit and a broken
simulator, bisected hold and removal between the table's slew points, scanned the 822 kept trials for
double crossings, fed the state reader functions it should refuse, read the Liberty into OpenSTA with a
two-register netlist, simulated the Verilog in Icarus and built six register-like netlists of its own
against their bound. The fault copy's build, the step counts, the push-out reference, the first bracket,
the Liberty's groups and template order, the Verilog's paths and clear and the bound were found to hold.
The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR69
     - Kept runs ignored the kit and the simulator
     - With ``PDK_ROOT`` on a kit whose ``cornerMOShv.lib`` and ``.spiceinit`` were one-line stubs and an
       ``ngspice`` that exits 1, the characteriser wrote all three Liberty files unchanged from the kept
       runs.
     - high
     - The key of a run also holds a digest, made once a process, of ``ngspice -v``, the kit's ngspice
       start-up file, its OSDI files and every file of its model folders (39 files, 2.8 MB, 35 ms), and a
       missing kit file fails.
     - ``tests/test_simulate.py`` (changed model file, start-up file and simulator version)
   * - DR70
     - Hold and removal were optimistic between the two slew points
     - At tt with D falling at 0.025 ns, the two-point table gave a hold of 0.051 ns at a CLK slew of
       0.3 ns where a bisection gave 0.087 ns, and removal at 0.9 ns was -0.094 against -0.064 ns.
     - medium
     - The constraint tables have three slew points, 0.025, 0.3 and 2.5 ns, which halves the gap. At a CLK
       slew of 0.9 ns, hold of D falling is still 28 ps optimistic.
     - the figure ``register_constraint_interpolation``, open in ``signoff/pending``;
       ``tests/test_register_search.py`` (middle points start from a neighbour)
   * - DR71
     - A widened bracket lost resolution
     - A bracket that missed moved out by twice its width with the same step count, so ``setup_fall_1_0``
       at tt ended with 12.5 ps steps instead of 6.25 ps.
     - low
     - The next bracket out stays twice as wide, as the committed tables were made, and each widening adds
       a step, so the last step keeps the size of an unwidened bracket. The settings' comment now says so.
     - ``tests/test_bisect.py``
   * - DR72
     - The state reader accepted constant and overlapping functions
     - ``clear = "RN | !RN"``, ``next_state = "D & !D"``, ``clear = "!D"`` with ``next_state = "D"``,
       ``Q = "IQ & IQN"`` and a register without an output were read without complaint.
     - low
     - They are refused, each with its message.
     - ``tests/test_state_reader.py`` with cases in ``tests/cases/register/``
   * - DR73
     - The Verilog's check limits are rounded down
     - Setup of D falling, 0.539844 ns in the Liberty, became 539 ps.
     - low
     - Not changed: signoff requires every limit of the model to lie inside its table's range, so the
       limit is rounded down by less than 1 ps, which the specification states.
     - ``tests/test_register_views.py``
   * - DR74
     - A trial was timed on the first crossing of Q
     - A Q that crossed half the swing early, fell back and crossed again late would have passed on its
       early time. None of the 822 kept trials did so.
     - low
     - The trial is timed on the crossing into its final level.
     - ``tests/test_capture.py``
   * - DR75
     - Includes were read from the wrong place
     - A relative ``.include`` was read from the working directory of the process, ``.inc`` was not
       followed and a quoted path failed.
     - low
     - Includes resolve against the run folder, and ``.inc`` and quoted paths are followed.
     - ``tests/test_simulate.py``
   * - DR87
     - RN's pulse width was searched with CLK low only
     - At tt with CLK high, the second-opinion sweep needed 0.210 ns against the Liberty's 0.168 ns (commit 30bc907).
     - high
     - Searched at both clock levels, the longer kept.
     - ``tests/test_dffr_second_opinion.py``, ``tests/test_register_search.py``

Review of the registers in the block
------------------------------------

The registers in the block (the CRC-8 register and the 4-bit counter, the clock tree of BUF_X2, the timing
of the routed block at ss and ff and its cross-check against the Liberty) were reviewed on the code of
commit bbdb37f by one fresh reviewer, who had the plan, the specification and the change and worked in a
copy. The reviewer ran five flows (one of them on eight cores by mistake, the others on two), planted five
netlist faults in the counter and the CRC, fed the timing reader and the STA run reports, constraints and
parasitics that they should refuse, and scaled the SPEF. The counter's carries, the check value, the
testbench's coverage of wrap, enable and clear in mid-count, hold without hold buffers at another seed and
utilisation, and the kit's latch-up rules on the routed block were found to hold. Each of the five
planted faults made the testbench fail (1,636 to 36,757 mismatches). The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR76
     - The STA run passed with a clock that matched nothing
     - With ``get_ports clock`` in a copy of the constraints, the timing command printed ``timing: pass``.
       OpenSTA had warned that the port was not found, and no D or RN pin was left in the report.
     - high
     - The script runs ``check_setup -verbose``, and any error or warning in the STA log fails. Every output
       port and every constrained register pin (read from the Liberty) must be timed in both checks.
     - ``tests/test_block_timing.py`` (a misnamed clock port on the routed block, warnings in the log, an
       endpoint left out of a check)
   * - DR77
     - Nets without parasitics went unnoticed
     - With the ``*D_NET`` sections of ``clk``, ``rn`` and ``count_carry[3]`` deleted from a copy of the
       SPEF, the command passed, and the setup slack of ``u_count_reg_3/D`` moved from 4.355 to 4.316 ns.
     - medium
     - The script runs ``report_parasitic_annotation``, and a count of unannotated or partially annotated
       drivers other than 0, or a log without both counts, fails.
     - ``tests/test_block_timing.py`` (the routed SPEF without ``rn``)
   * - DR78
     - The reader accepted a report cut short or of the wrong corner
     - The ss report cut before its ``clk`` hold group passed with the hold figure taken from an RN pin,
       the ss report with the ff report appended passed, and one report copied to both corners passed.
     - medium
     - The script writes the library's name first and a closing line last, and the reader checks both,
       refuses a path group that comes twice, and needs the same groups in setup and hold.
     - ``tests/test_block_timing.py``
   * - DR79
     - The routed-netlist test crashed on a dummy load
     - With a core utilisation of 20% and seed 7, the clock tree step added ``clkload0``, a BUF_X2 without
       an output, and the test stopped with a KeyError.
     - medium
     - A BUF_X2 without an output is accepted as a dummy load only when its input traces back to the clock
       port, and it is listed.
     - ``tests/test_block_sim.py`` (a dummy load on the clock and one on a data net)
   * - DR80
     - The routed-netlist test accepted a buffer in front of a driver's output
     - ``u_a/Y`` moved from ``n`` to ``m`` with an added BUF_X2 from ``n`` to ``m`` was accepted, although
       ``n`` then had no driver and ``m`` two.
     - low
     - Only input pins are followed back through added buffers. An output pin must be on its written net, an
       added buffer must drive a new net, and no net may have two drivers.
     - ``tests/test_block_sim.py``
   * - DR81
     - ``make block-timing`` routed the block again after a change to a timing script
     - ``build/block.done`` depended on every file of ``olhvsynth/block``, so the new ``path_check.py``
       made ``make block-timing`` run the whole flow.
     - low
     - The routed block depends on the tap pitch and the tap check only.
     - ``tests/test_block_timing.py`` (the prerequisites of ``build/block.done``)
   * - DR82
     - The testbench cannot see a timing violation
     - Over the 70 clears of the seeded phase, ``rn`` rose at least 10 ns before a rising ``clk``. A small
       testbench that released ``rn`` 50 ps before ``clk`` (recovery 641 ps) and let D fall 10 ps before it
       (setup 533 ps) captured cleanly, because Icarus Verilog does not run the models' timing checks.
     - low
     - Not changed. The specification states under Limits of the checks that setup, hold, recovery and
       removal in the block are judged by OpenSTA only.
     - the timing command's items (DR76 to DR78)
   * - DR83
     - Both corners are timed with one nominal extraction
     - The kit's OpenRCX rules hold one model. With every resistance and capacitance of the SPEF scaled by
       1.3, the ss setup slack fell from 2.077 to 1.990 ns and the ff hold slack rose from 0.323 to
       0.328 ns. The platform's clock tree row also said the tree was sized from the tt Liberty, where
       ``CTS_LIB_NAME`` only names the library that holds the buffer.
     - low
     - The specification states the nominal extraction with the scaled figures, and the clock tree row is
       reworded.
     - stated limit, no test

Review of the rule study
------------------------

The first part of the rule study (commit ad95dbf) moves contacts off the Metal1 tracks where a window holds
none, lifts a narrow finger away from the rail, takes widths drawn about a grid point onto even steps, and
adds the study's run in ``make check``, the kit's decks on a changed table and the control. One fresh reviewer, who had
the plan, the specification and the change, worked in a copy: built cells and layout cases with Gat_c at
0.24 um, Gat_b at 0.135 um and Cnt_c at 0.09 and 0.05 um, ran them through the kit's decks on the changed
tables, also with the Metal1 rules switched on, injected a Metal1 space error, wrote three netlists of its
own with breaks in one row only, a step in width at a break and 0.15 um fingers, and compared kit-table
builds with the committed GDS. The kit-table builds were unchanged, the changed-table builds had no
violation and no short in 12 layouts, the distance-based conflict search drops no pair that the spacing
check would flag, and all four of its netlists matched the hand calculation. A second review then mapped
every rule key to the decks that check it. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 7 30 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR84
     - The study's decks never ran the Metal1, Via1 and Metal2 rules
     - A 0.16 by 0.60 um Metal1 bar 0.10 um from the output wire of INV_X1 built with Gat_c at 0.24 um
       passed ``rule_decks library``, because the main deck ran with ``no_beol=true`` as signoff's front-end
       run does. M1_a, M1_b, M1_e_w, V1_b, Mn_a and Mn_b were then checked by no deck of the study.
     - medium
     - The study runs the main deck a second time for the back end (``no_feol=true``), as signoff does,
       and each run must log that its part is enabled.
     - ``tests/test_rule_decks.py`` (a Metal1 bar 0.16 um from the input pad fails M1.b in the back-end
       run; every key is read by a run or changed in a deck line)
   * - DR85
     - A cell that could not be built ended the widths run in a traceback
     - A netlist without its settings file gave a ``_RemoteTraceback`` from the worker instead of one
       ``rule_change:`` line.
     - low
     - Netlist, placement and routing errors are caught and name the cell and the table.
     - ``tests/test_rule_change.py``
   * - DR86
     - Two checks of the extra deck cannot see the edge that the template draws to the rule
     - With pSD_i1 and TGO_c grown far past the cells' margins, DFFR_X1 and XOR2_X1 stayed clean. pSD.i1
       looks only at pSD shapes wholly inside ThickGateOx, which the row's pSD crosses, and TGO.c keeps only
       errors over Activ, so it misses the ThickGateOx edge across the gate's width.
     - low
     - Not changed. The study prints a note for both keys, and their sweep runs are listed as not judged
       by a deck.
     - the notes of ``rule_decks library``
