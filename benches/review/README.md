# Review benches

These decks test four cases against draft schematics of DOMCARRY_X1 and MAJ3_X1 that are written inside the decks. They are not the library's cells, and the sizes below are a first guess. Every deck is a schematic-level ngspice batch run on the kit's `cornerMOShv` models with one thread, a fixed seed and a 10 ps step limit, except where noted.

| Draft | Device | W (um) | L (um) |
|---|---|---|---|
| DOMCARRY_X1 | precharge PMOS (gate CLK) | 1.00 | 0.40 |
| DOMCARRY_X1 | foot NMOS (gate CLK) | 1.30 | 0.45 |
| DOMCARRY_X1 | evaluate NMOS (A, B, C) | 1.00 | 0.45 |
| MAJ3_X1 | mirror carry NMOS | 1.20 | 0.45 |
| MAJ3_X1 | mirror carry PMOS | 1.96 | 0.40 |
| both | output inverter NMOS / PMOS | 0.60 / 1.80 | 0.45 / 0.40 |

The DOMCARRY_X1 evaluate network is A in series with B, in parallel with C in series with (A parallel B), above the foot. The node between C and the A parallel B pair is `below_c`. No keeper is drawn. Each output drives 10 fF.

## Decks

`sr1_falling_input.sp` starts in evaluation with A = B = 1 and C = 0, so X is low and Y is high, and then drops A at 1 ns. It prints Y at 5 ns and 9.9 ns, X at 9.9 ns and Y at 12 ns, after CLK has fallen. It runs at tt only.

`sr2_charge_sharing.sp` runs two copies of the cell on the same clock. A first cycle with A = B = 1 and C = 0 leaves `below_c` low, and A and B then fall with CLK. In the second cycle C rises 200 ps after CLK in one copy (`late`) and during precharge in the other (`early`). The deck prints `below_c` at the end of precharge and the lowest X and highest Y of the second evaluation for each copy.

`sr3_side_states.sp` runs MAJ3_X1 at ff, 3.6 V and -40 C with B = 1, C = 0 in one copy and B = 0, C = 1 in the other, and prints the A to Y delays of both edges, 50 % to 50 %, from a 100 ps input edge.

`sr5_leakage.sp` precharges for 5 ns with A = B = C = 0 and then holds CLK high. X settles within 10 ms at 125 C but only after seconds at the cold corners, so the window is 100 s and the step limit is relaxed to 10 ms for this deck. It prints the time at which Y reaches 10 % of VDD (or that it does not), X at several times and Y at the end.

## Running

The kit's `.spiceinit` must sit beside the deck, and `PDK` must be set. From the repository root:

```
run=/tmp/olhv_review/sr2
mkdir -p $run
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/review/sr2_charge_sharing.sp $run/
cd $run && PDK=ihp-sg13g2 ngspice -b sr2_charge_sharing.sp
```

`sr2_charge_sharing.sp` and `sr5_leakage.sp` are written for tt (3.3 V, 25 C). The other corners are copies made in the run folder:

```
sed -e 's/mos_tt/mos_ss/' -e 's/vsupply = 3.3/vsupply = 3.0/' -e 's/^.temp 25/.temp 125/' sr5_leakage.sp > sr5_ss.sp
sed -e 's/mos_tt/mos_ff/' -e 's/vsupply = 3.3/vsupply = 3.6/' -e 's/^.temp 25/.temp -40/' sr5_leakage.sp > sr5_ff.sp
sed -e 's/mos_tt/mos_ff/' -e 's/vsupply = 3.3/vsupply = 3.6/' -e 's/^.temp 25/.temp 125/' sr5_leakage.sp > sr5_ff_hot.sp
```

Each run takes about 1 s.

## Results

The figures below came from the runs above on the decks as committed in ce6f932.

| Deck | Corner | Printed values |
|---|---|---|
| sr1 | tt | Y = 3.300 V at 5 ns and 9.9 ns, X = -0.350 V at 9.9 ns, Y = 0.000 V at 12 ns |
| sr2 late | tt / ss / ff | lowest X 2.966 / 2.697 / 3.241 V, highest Y 7.6 / 9.4 / 6.7 mV |
| sr2 early | tt / ss / ff | lowest X 3.300 / 3.000 / 3.600 V, highest Y 7.5 / 9.4 / 6.6 mV |
| sr3 | ff | B = 1, C = 0: 129.8 ps rising, 167.7 ps falling; B = 0, C = 1: 115.1 ps rising, 183.6 ps falling |
| sr5 | tt / ss / ff / ff 125 C | X at 10 ms 3.266 / 2.971 / 3.658 / 3.517 V, X at 100 s 3.090 / 2.971 / 2.058 / 3.517 V, Y at 100 s 0.30 V at ff and below 0.1 mV elsewhere; Y does not reach 10 % of VDD within 100 s |

A falling input leaves Y high until CLK falls, as the constraints predict. Charge sharing with `below_c` costs X about 0.3 V but does not move Y. The two MAJ3_X1 side states differ by about 15 ps on each edge, and the faster state is not the same for both edges. The largest leakage droop is at ff and -40 C, where X falls to 2.06 V over several seconds, and not at ff and 125 C, where X stays at 3.52 V.
