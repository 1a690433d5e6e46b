# Benches

`inv_sizing.sp` is the fanout-of-4 testbench we used to choose the INV_X1 widths. The device under test is driven by an inverter that itself carries a fanout of four, so its input edge has a realistic slew. It loads the `mos_tt` corner of the PDK's thick-oxide models at 3.3 V and 25 C, sweeps `wp` for three values of `wn`, and prints `wn`, `wp`, `tplh`, `tphl` and `tp` for each point, measured at the 50 % crossings.

The kit's `.spiceinit` must sit beside the deck, and `PDK` must be set, because the deck finds the model library through the kit's source path. From the repository root:

```
mkdir -p build/inv_sizing
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/inv_sizing.sp build/inv_sizing/
cd build/inv_sizing && PDK=ihp-sg13g2 ngspice -b inv_sizing.sp | tee inv_sizing.txt
```

The 15 points take about 7 s on one thread.

`inv_fo4_extracted.sp` is the same bench with every inverter taken from the extracted INV_X1, so the sizing figures can be compared after extraction. It includes `INV_X1.spice` from the run folder:

```
signoff extract signoff/olhv.toml INV_X1
mkdir -p build/inv_fo4
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" benches/inv_fo4_extracted.sp build/extracted/INV_X1.spice build/inv_fo4/
cd build/inv_fo4 && PDK=ihp-sg13g2 ngspice -b inv_fo4_extracted.sp
```
