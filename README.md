# Azotick

Azotick is an always-on die-temperature sensor for a power-management chip on IHP SG13G2. A PTAT current from an npn13G2 pair charges and discharges a 5.9 pF cap_cmim capacitor between two thresholds, VH and VL = 0.6 VH, taken from a sub-1 V Banba reference. Two comparators and a set-dominant latch turn the triangle on the capacitor into a square wave near 100 kHz at 27 °C, which drives one sg13g2_stdcell input of the sequencer's counter. The frequency is close to proportional to absolute temperature, and a two-point trim at 0 and 100 °C, linear in frequency, turns it into a reading.

The reference is given a small negative temperature coefficient (-21 ppm/K at tt, set by the ratio of R2 to R1 in the reference). Its drift cancels the bow of the period that comes from the rppd resistors, the comparator delay and the curvature of Vbe. With the coefficient at -390 ppm/K the worst trimmed residual at tt was 0.96 °C on the first circuit, and at -21 ppm/K it is 0.098 °C at tt and 0.21 °C at the worst corner (trim bench on the extracted core, in the CI run named under Results).

## Block diagram

```
  VDD 1.62-3.6 V                                                    VDDD 1.08-1.32 V
    |                                                                      |
 +--+------------------------------- core ------------------------------+  |
 | ptat   npn13G2 4:32, R_ptat, R_E, cascoded PMOS mirror 2:1, ota,     |  |
 |        start-up; master bias (PBIAS, PCASC)                          |  |
 | vref   Banba, npn13G2 2:16, R1, R2a, R2b, R_E2, R3 string, ota,      |  |
 |        start-up held on until VH passes 0.5 V                        |  |
 | bias bank of PTAT copies                                             |  |
 +--ICHG--IDIS--ITAILH/L--ILOADH/L-------------VH 0.60 V---VL 0.36 V----+  |
      |     |       |         |                    |          |            |
 +----+-----+-------+---------+-------- relaxosc --+----------+------------+--+
 | 5.9 pF cap_cmim, 0.30 uA cascoded source always on, 0.60 uA cascoded      |
 | sink steered by NMOS switches behind its cascodes                         |
 | comparator high (vc > VH resets), comparator low (vc < VL sets):          |
 |   PMOS-input 5T stage on VDD, NMOS gain stage and inverter on VDDD        |
 | srlatch on VDDD (set wins), switch drivers on VDDD, reference-ready hold  |
 +--------------------------------------+------------------------------------+
                                        Q
                                     outbuf (VDDD) ---> OUT
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | digital core supply of the switching parts and of the load |
| VSS | ground | 0 V | common ground |
| OUT | output | 0 to VDDD | square wave, f close to proportional to T, drives one sg13g2_stdcell input and 50 fF of routing |

## Blocks

Each block is one hand-written SPICE subcircuit under cells/, on the kit's sg13_hv MOS, npn13G2, rppd and cap_cmim devices, with junction areas. The core (ptat, vref, both amplifiers and the bias bank) is drawn by layout/core.py as one cell and every bench simulates its extracted netlist. The other cells carry estimated wire loads (the kit's cparasitic element).

| Cell | Contents | Ports |
|---|---|---|
| ota | two-stage Miller error amplifier, weak-inversion NMOS cross-quad input pair, 0.20 µA | VDD VSS INP INN OUT IBIAS |
| ptat | 36 npn13G2 units (4 and 32), R_ptat, R_E, cascoded PMOS mirror 2:1, ota, start-up, PCASC generator | VDD VSS PBIAS PCASC |
| vref | Banba reference with 18 npn13G2 units (2 and 16), R3 string, filter capacitors, ota, start-up | VDD VSS PBIAS PCASC VH VL |
| core | ptat, vref and the bias bank | VDD VSS VH VL ICHG IDIS ITAILH ITAILL ILOADH ILOADL |
| comparator | PMOS-input 5T stage with a single long-L tail, NMOS gain stage with a PTAT load and an inverter on VDDD | VDD VDDD VSS INP INN OUT ITAIL ILOAD |
| srlatch | NOR latch with R gated by the inverse of S | VDDD VSS S R Q QB |
| outbuf | two inverters | VDDD VSS IN OUT |
| relaxosc | capacitor, source, steered sink, two comparators, latch, switch drivers, reference-ready hold, VDDD-off clamp | VDD VDDD VSS VH VL ICHG IDIS ITAILH ITAILL ILOADH ILOADL Q |
| azotick | top level: core, relaxosc, outbuf | VDD VDDD VSS OUT |

## Results

The figures below come from the CI run of .ci/run on a clean clone of commit fa2fbe2, on 2026-12-26, with signoff 1.6c, with an empty HOME on this machine (8 cores). CI was green: the sensor's configuration ended in SIGNOFF OPEN, with its one unmet row listed in signoff/pending (saturation_recovery, at fast_hot), its two planted faults caught, and the core's configuration in SIGNOFF PASS. Every bench simulated the extracted netlist of the drawn core, less the layout's shorted dummies, together with the SPICE netlists of comparator, srlatch and outbuf and the project's relaxosc and azotick, so the trim rows and every other row of the sensor are figures of the extracted core. signoff words each row "on the schematic" because comparator, srlatch and outbuf have no layout.

Against the CI run of 0ff4985 the circuit changed so that the discharge stack keeps its saturation at fast_hot (design notes, Saturation). VL is tapped at 0.6 VH by a new tap of the R3 string in the schematic and the layout script, the capacitor grew from 4.7 to 5.9 pF to hold the period, the sink legs from 5/20 to 10/20 µm, the ncasc diode from 0.3/20 to 0.46/20 µm with 0.2 pF on ncasc, the comparator mirrors narrowed from 1.5/4 to 1/4 µm, the hold's release copy went from 0.6 to 0.45 of a sink leg, and R2 and R3 from 5840 to 5935 µm, which retuned the reference's coefficient (model_dv_tc -21.35 ppm/K against -45.25). The headroom bench judges each device where it works and feeds two new rows. The figures moved as follows, with the run before in brackets:

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim_error (°C) | 0.0979 (0.0920) | 0.2064 (0.2107) | 0.2076 (0.1309) |
| trim_error_mismatch (°C) | 0.1009 to 0.5529 (0.0978 to 0.4174) | | |
| freq_27c (kHz) | 100.8 (100.6) | 82.76 (82.69) | 124.8 (124.5) |
| freq_spread | 0.03148 (0.04019) | | |
| supply_sensitivity (°C/V) | 0.0885 (0.0809) | 0.0901 (0.0869) | 0.0806 (0.0797) |
| power (µW) | 7.904 (7.918) | | |
| startup (µs) | 96.98 (85.8) | 87.56 (82.98) | 68.38 (68.63) |
| startup_crossing (µs) | | | 66.7 (56.89) |
| saturation (mV) | | 57.22 (-2.13) | |
| saturation_slow_cold_3v6, saturation_fast_hot (mV) | | 57.8 (-2.11) | 11.97 to 12.43 (-70.2 to -69.59) |
| saturation_sources (mV), new | | 40 to 40.32 | 26.13 to 26.56 |
| saturation_recovery (mV), new | | 3.97 to 4.04 | -12.42 to -12.33 |
| oxide_power_up (V) | | 3.024 (2.906) | 3.225 (3.23) |
| comparator_delay_share (%) | 5.998 (5.996) | 5.856 (5.767) | 5.784 (6.003) |
| vddd_shift (°C) | 0.1548 (0.1579) | 0.2236 (0.2299) | 0.08 (0.0914) |
| model_agreement (°C) | 0.0354 (0.0292) | | |

pm_ptat and pm_ref moved by at most 0.5°, oxide and oxide_vddd_off by less than 1 mV, and comparator_delay by less than 0.2 ns. The saturation row before judged every source and sink with the amplifiers, so its figure before is that of another set of devices. The fixed-seed mismatch samples draw new values for the devices whose sizes changed, so freq_spread and trim_error_mismatch come from other samples of the same kind. In mismatch sample 1 of the osc bench the low comparator trips before the ramp reaches VL, so that run gives its frequency and no delay figures (design notes, Oscillator and comparators).

The extracted core was seen in the run as follows. Each bench folder holds cells.spice, the netlist that signoff hands the bench, with one subcircuit core: 289 devices named X0 to X288 and 1,445 extracted capacitors. The whole-circuit benches simulate simulated.spice beside it, the same netlist less 70 devices whose terminals all sit on one net (50 npn13G2 and 20 MOS dummies). The decks include only cells/relaxosc.spice and cells/azotick.spice, so no second core is defined, and the headroom bench's log names each core device by its extracted and its schematic name (xdut.xcore.x0 = xdut.xcore.xvref.xm1).

The first table gives the figure of each row at each corner and was generated by tools/results_table.py from the run's spec/values.csv. The second table is signoff's own spec/table.md of the run, with its verdict on each row. Rows that are not met are listed with their reasons in signoff/pending.

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| trim_error | ≤ 2 | °C | 0.0979 | 0.2064 | 0.2076 |
| trim_error_mismatch | ≤ 2 | °C | 0.1009 to 0.5529 (10 values) |  |  |
| trim_error_stretch | ≤ 1 | °C | 0.0979 | 0.2064 | 0.2076 |
| freq_27c | ≥ 60 and ≤ 160 | kHz | 100.8 | 82.76 | 124.8 |
| freq_spread | ≤ 0.05 |  | 0.03148 |  |  |
| function_tt | ≥ 60 and ≤ 160 | kHz | 100.8 |  |  |
| function | ≥ 40 and ≤ 60 | % | 50.08 | 50.12 | 49.91 |
| supply_sensitivity | ≤ 1 | °C/V | 0.0885 | 0.0901 | 0.0806 |
| power | ≤ 16 | µW | 7.904 |  |  |
| power_stretch | ≤ 8 | µW | 7.904 |  |  |
| startup | ≤ 200 | µs | 96.98 | 87.56 | 68.38 |
| pm_ptat | ≥ 45 | deg | 57.16 | 59.34 | 54.91 |
| pm_ref | ≥ 45 | deg | 83.42 | 85.06 | 82.43 |
| saturation | ≥ 0 | mV |  | 57.22 |  |
| model_agreement | ≤ 0.5 | °C | 0.0354 |  |  |
| saturation_fast_hot | ≥ 0 | mV |  |  | 11.97 to 12.43 (2 values) |
| saturation_slow_cold_3v6 | ≥ 0 | mV |  | 57.8 |  |
| saturation_sources | ≥ 0 | mV |  | 40 to 40.32 (2 values) | 26.13 to 26.56 (2 values) |
| saturation_recovery | ≥ 0 | mV |  | 3.97 to 4.04 (2 values) | -12.42 to -12.33 (2 values) |
| oxide | ≤ 3.3 | V |  | 2.71 | 3.093 |
| oxide_power_up | ≤ 3.3 | V |  | 3.024 | 3.225 |
| oxide_vddd_off | ≤ 3.3 | V |  | 2.71 | 3.076 |
| comparator_delay | ≤ 175 | ns | 148.8 to 149.4 (2 values) |  |  |
| comparator_delay_share | ≤ 7 | % | 5.998 | 5.856 | 5.784 |
| vddd_shift | ≤ 0.5 | °C | 0.1548 | 0.2236 | 0.08 |
| startup_crossing | ≤ 200 | µs |  |  | 66.7 |
| startup_quiet | ≤ 0 | edges | 0 | 0 | 0 |
| vddd_sequence | ≤ 200 | µs | 23.91 to 96.98 (3 values) | 36.59 to 87.58 (3 values) |  |
| vddd_sequence_quiet | ≤ 0 | edges | 0 to 0 (3 values) | 0 to 0 (3 values) |  |
| model_dv_tc | ≥ -145 and ≤ 55 | ppm/K | -21.35 |  |  |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error after two-point trim at 0 and 100 °C, -25 to 105 °C, extracted core | at most 2 | 0.2076 | °C | fast_hot | 0.0979 | 0.2076 | met on the schematic |
| error after two-point trim, -25 to 105 °C, typical, fixed-seed mismatch | at most 2 | 0.5529 | °C | tt sample 2 | 0.1009 | 0.5529 | met on the schematic |
| error after two-point trim, -25 to 105 °C (stretch) | at most 1 | 0.2076 | °C | fast_hot | 0.0979 | 0.2076 | met on the schematic (stretch) |
| untrimmed frequency at 27 °C | at least 60, at most 160 | 82.765 | kHz | slow_cold temp=27 | 82.765 | 124.82 | met on the schematic |
| untrimmed 1-sigma frequency spread at 27 °C, typical, 30 mismatch samples, before trim | at most 0.05 | 0.031479 |  | tt temp=27, sigma/mean of 30 samples | 0.031479 | 0.031479 | met on the schematic |
| whole circuit oscillates, typical corner | at least 60, at most 160 | 100.79 | kHz | tt | 100.79 | 100.79 | met on the schematic |
| whole circuit gives a square wave at each corner's own supply and temperature | at least 40, at most 60 | 50.122 | % | slow_cold | 49.911 | 50.122 | met on the schematic |
| supply sensitivity from 1.62 to 3.6 V at -25, 27 and 105 °C | at most 1 | 0.0901 | °C/V | slow_cold | 0.0806 | 0.0901 | met on the schematic |
| power at 1.8 V, 27 °C, typical | at most 16 | 7.9035 | µW | tt | 7.9035 | 7.9035 | met on the schematic |
| power at 1.8 V, 27 °C, typical (stretch) | at most 8 | 7.9035 | µW | tt | 7.9035 | 7.9035 | met on the schematic (stretch) |
| from a 10 µs supply ramp to both loops settled and a full output period | at most 200 | 96.979 | µs | tt | 68.384 | 96.979 | met on the schematic |
| phase margin of the PTAT generator loop | at least 45 | 54.911 | deg | fast_hot | 54.911 | 59.342 | met on the schematic |
| phase margin of the reference loop | at least 45 | 82.433 | deg | fast_hot | 82.433 | 85.06 | met on the schematic |
| smallest saturation margin of any amplifier transistor, 1.62 V, slow, -25 °C | at least 0 | 57.22 | mV | slow_cold | 57.22 | 57.22 | met on the schematic |
| model against transistors, typical, nine temperatures, each trimmed at 0 and 100 °C | at most 0.5 | 0.0354 | °C | tt | 0.0354 | 0.0354 | met on the schematic |
| smallest saturation margin of any amplifier transistor, each comparator at the crossing it decides, fast, 105 °C, at 1.62 and 3.6 V | at least 0 | 11.97 | mV | fast_hot vdd=1.62 | 11.97 | 12.43 | met on the schematic |
| smallest saturation margin of any amplifier transistor, each comparator at the crossing it decides, slow, -25 °C, 3.6 V | at least 0 | 57.8 | mV | slow_cold vdd=3.6 | 57.8 | 57.8 | met on the schematic |
| smallest saturation margin of any current source, sink, mirror or cascode of the core and the oscillator, from one turning point of vc to the next, at 1.62 and 3.6 V | at least 0 | 26.13 | mV | fast_hot vdd=1.62 | 26.13 | 40.32 | met on the schematic |
| smallest saturation margin of each comparator's pair, tail and mirror at its recovery crossing (vc climbing back through VL for the low comparator, falling back through VH for the high one), at 1.62 and 3.6 V | at least 0 | -12.42 | mV | fast_hot vdd=1.62 | -12.42 | 4.04 | missed on the schematic |
| largest gate-source, gate-drain or gate-bulk voltage of any MOS in steady state, 3.6 V | at most 3.3 | 3.0934 | V | fast_hot vdd=3.6 | 2.7101 | 3.0934 | met on the schematic |
| largest gate-source, gate-drain or gate-bulk voltage of any MOS while VDD and VDDD ramp from 0 together in 10 µs, over the whole 100 µs run | at most 3.3 | 3.2246 | V | fast_hot vdd=3.6 | 3.0236 | 3.2246 | met on the schematic |
| largest gate-source, gate-drain or gate-bulk voltage of any MOS with VDD ramped up and VDDD held at 0 V, over the last 30 µs of a 150 µs run | at most 3.3 | 3.0764 | V | fast_hot vdd=3.6 | 2.7101 | 3.0764 | met on the schematic |
| comparator delay at a 60 mV/µs ramp, at 1.62 and 3.6 V | at most 175 | 149.44 | ns | tt vdd=1.62 | 148.84 | 149.44 | met on the schematic |
| twice the sum of both comparator delays (4 t_d) as a share of the period, in the running oscillator at each corner's own supply and temperature | at most 7 | 5.998 | % | tt | 5.784 | 5.998 | met on the schematic |
| reading shift at 27 °C when trimmed at VDDD 1.08 V and read at 1.32 V | at most 0.5 | 0.2236 | °C | slow_cold | 0.08 | 0.2236 | met on the schematic |
| start-up at the fast corner, -25 °C and 1.62 V, where the PTAT start-up is weakest | at most 200 | 66.697 | µs | fast_hot temp=-25 tstop=0.0004 vdd=1.62 | 66.697 | 66.697 | met on the schematic |
| edges of OUT before VH first reaches 0.5 V, which a counter would count as periods | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| start-up with VDDD 10 µs before VDD, 10 µs after and 100 µs after, timed from the later supply | at most 200 | 96.977 | µs | tt vddd_delay=-1e-05 | 23.913 | 96.977 | met on the schematic |
| edges of OUT before VH first reaches 0.5 V with VDDD 10 µs before VDD, 10 µs after and 100 µs after | at most 0 | 0 | edges | tt vddd_delay=-1e-05 | 0 | 0 | met on the schematic |
| temperature coefficient of VH - VL at 27 °C, fitted by the model bench to the core's operating points from -25 to 105 °C | at least -145, at most 55 | -21.354 | ppm/K | tt | -21.354 | -21.354 | met on the schematic |

The core's configuration (signoff/core.toml) passed DRC, LVS and its parasitic extraction in the same run, met its eight rows (the reference window of the core under its loads at the three corners, LU.b at 11.5 µm against 20 µm, and the wide-line spacing on Metal1 to Metal5 and TopMetal2), and caught its planted layout fault by latchup_tie. The sensor's configuration caught both of its planted faults: the start-up fault by startup_crossing, and the reference fault (R2 and R3 shortened by 1000 µm) by model_dv_tc, which the model bench fitted at -292.7 ppm/K.

## Release run

`signoff run signoff/azotick.toml --release` was run on a clean clone of 109ed39 (2026-12-25, 44.5 minutes while other runs shared the machine). It ended in SIGNOFF FAIL, as a release must while rows are open: spec passed 23 of 27 items, with the three saturation rows unmet and the pending row of model_agreement, which the run met (0.0353 °C), still listed. Lock and faults passed (2 of 2: startup_crossing caught the start-up fault, and model_dv_tc caught the reference fault at -320.4 ppm/K). The later commits remove that pending row. A release needs the saturation rows met or carried as out of reach with their records. The release run was not repeated after the power change of 2026-12-26 or the saturation change named under Results. Since that change the three saturation rows are met, and a release would stop at the new row saturation_recovery, missed at fast_hot, and at the open items of signoff/pending.

## Simulation cost

CI's CPU time is budgeted against a reference run that never changes: the osc run at tt of commit 7f8134f, 47.7 µs of the whole circuit from its operating point, rerun alone with one ngspice thread. `make reference` builds that commit from git in a scratch folder, runs its osc bench at tt and reruns the run three times. The ratio of CI's CPU time to the reference's, both taken on the same machine on the same day, must stay at most 280, so that a 2-core machine as slow as the slowest seen so far (a reference of 47.5 s) finishes CI in about 110 of its 120 minutes.

| Measurement | Value | Source |
|---|---|---|
| reference run, before the CI run | 27.54 s of CPU, the median of 27.03, 27.54 and 28.03 s | `python3 tools/reference.py` (the command of `make reference`) on this machine, alone, 2026-12-26 |
| CI, .ci/run on a clean clone of fa2fbe2 | 127.6 CPU-minutes (126.9 user, 0.7 system), 7,655 s, in 20.6 minutes (1,236 s) | the CI run under Results, from .ci/run's clock and `times` |
| reference run, after the CI run | 28.63 s, the median of 30.79, 28.63 and 27.86 s | the same |
| ratio | 278 against the reference before the run, 267 against the one after | CI's CPU time over the reference's |
| CI, .ci/run on a clean clone of 47b4100, whose changes after fa2fbe2 leave the GDS and the simulated netlists as they were | 136.1 CPU-minutes (135.3 user, 0.8 system), 8,166 s, in 22.0 minutes (1,317 s); the same verdicts, and spec/values.csv equal to that of fa2fbe2 | the same |
| reference runs around that CI run | 28.33 s before it (36.78, 27.87 and 28.33 s) and 28.70 s after it (28.09, 29.40 and 28.70 s); ratios 288 and 285 | the same |
| CI, .ci/run on a clean clone of b14d232, whose changes after fa2fbe2 are in documents, model sweeps and pending only | 133.7 CPU-minutes (132.9 user, 0.8 system), 8,022 s, in 21.9 minutes (1,316 s); the same verdicts and figures | the same |
| reference runs around that CI run | 31.61 s before it (31.61, 32.68 and 30.54 s) and 30.43 s after it (30.43, 33.49 and 28.65 s); ratios 254 and 264 | the same |
| CI, .ci/run on a clean clone of 2609492, the same circuit, whose osc bench failed on one mismatch sample | 125.2 CPU-minutes (124.5 user, 0.7 system), 7,512 s, in 20.8 minutes (1,248 s) | the same |
| reference run, before that CI run | 27.33 s, the median of 27.33, 28.91 and 26.49 s; ratio 275, and 273 against the reference after it (27.54 s) | the same |
| reference run, before the CI run of 0ff4985 | 28.34 s of CPU, the median of 30.22, 28.34 and 28.06 s | `python3 tools/reference.py` (the command of `make reference`) on this machine, alone, 2026-12-26 |
| reference run, after the CI run of 0ff4985 | 27.54 s, the median of 27.54, 27.14 and 28.07 s | the same |
| CI, .ci/run on a clean clone of 0ff4985, the circuit before VL moved | 129.3 CPU-minutes (128.6 user, 0.7 system), 7,758 s, in 21.2 minutes (1,274 s) | the same |
| ratio of that run | 274 against the reference before it, 282 against the one after | CI's CPU time over the reference's |
| CI, .ci/run on a clean clone of 6009b74, whose changes after 0ff4985 are in documents only | 129.8 CPU-minutes (129.0 user, 0.7 system), 7,785 s, in 21.5 minutes (1,288 s); the same verdicts and figures | the same |
| reference run, after that CI run | 28.44 s, the median of 28.44, 29.32 and 27.65 s; ratio 274 | the same |
| CI, .ci/run on a clean clone of a4b2dd7, whose one code change after 0ff4985 simulates nothing differently | 140.5 CPU-minutes (139.8 user, 0.8 system), 8,432 s, in 22.5 minutes (1,348 s); the same verdicts and figures | the same |
| reference run, after that CI run | 26.60 s, the median of 25.43, 26.60 and 32.94 s; ratio 317 | the same |

The machine is this session's own: a KVM guest with 8 cores of an AMD EPYC (family 25) and 23 GiB. The CI run under Results sits under the limit of 280 (267 and 278), and the run of b14d232 at 254 and 264, but the run of 47b4100, with the same simulations, came to 285 and 288, and three CI runs of the circuit before gave 274 to 317. One run does not show that the next will stay under the limit, so the item stays open in signoff/pending (ci-budget). Two earlier CI runs of nearly the same work, on bde3cd0 and 14838a3, gave 272 and 298 against references of 28.44 and 27.75 s, because the CPU time of eight processes at once moves by about 7 % with the load on the host, and single reruns of the reference run from 25.8 to 31.7 s. At a ratio of 280 a 2-core machine whose reference takes 47.5 s would need about 111 minutes. For commit 7f8134f, with seven trim temperatures, the ratio was 364 (288.2 CPU-minutes over 47.5 s on a slower machine), and the full grid added about a third to it.

What brought the ratio down is in the design notes (Simulation cost): the layout's shorted dummies left out of whole-circuit runs, the held operating point started in gmin stepping, runs started halfway down a discharge with the sink's dummy node set, two whole periods after a like run at the same temperature that settled over two, a run margin of 0.1 periods, and a supply bench that keeps only the range's ends and the corner's own supply at -25 and 105 °C. Single benches at one corner, outside CI and with other runs on the machine, took these CPU times: trim 271 to 284 s at tt, 328 s at slow_cold and 317 s at fast_hot (15 runs each); supply 212 s at tt (11 runs); osc about 27 s a run; vddd 78 s and model 221 s at tt; start-up 470 s at tt for its five runs of 150 to 400 µs from a supply ramp; headroom 125 s at slow_cold (two runs). The trim bench at its ten mismatch samples is the largest part of CI.

In the CI run under Results five trim runs of mismatch samples, at -25 to -10 °C, fell back after their time step collapsed, and each settled under the 20 ns step limit. No guessed run fell short and had to be made again at full length.

## Model

model/azotick.va is the behavioural model of the sensor for OpenVAF, with the ports of the top level (VDD, VDDD, VSS, OUT). It integrates phase on an internal node at f = 1/(2·ΔV/S + 4·t_d) and shapes OUT from the phase with finite edges, without events. ΔV is VH - VL, S the mean ramp slope of the capacitor (I_osc/C) and t_d the mean comparator delay. Each is a cubic in temperature about 27 °C, with a linear relative term in VDD.

The model bench (azotick.model, row model_agreement) runs the whole transistor circuit from its operating point at -25, -10, 0, 20, 40, 60, 80, 100 and 105 °C on the extracted core at the corner it runs, and fits the three terms to these runs: ΔV from the core's operating point under its loads, and S and t_d from the last whole capacitor cycle of each run, with two more runs at 27 °C at 1.62 and 3.6 V for the supply terms. It compiles the model with OpenVAF, runs it in ngspice at the nine temperatures, trims both at 0 and 100 °C and prints the largest difference between the two residual curves. The fitted terms are printed as figures too, and the row model_dv_tc holds the coefficient of VH - VL at tt.

| Corner | Residual gap (°C) | ΔV at 27 °C (mV) | its coefficient (ppm/K) | S at 27 °C (V/ms) | its coefficient (ppm/K) | t_d at 27 °C (ns) | its coefficient (ppm/K) |
|---|---|---|---|---|---|---|---|
| tt | 0.0354 | 239.45 | -21.4 | 51.87 | 3115 | 148.77 | -2239 |
| slow_cold | 0.0334 | 240.70 | -3.0 | 42.90 | 3116 | 188.17 | -2081 |
| fast_hot | 0.0312 | 238.63 | -36.5 | 63.89 | 3114 | 114.92 | -2416 |

These come from the model bench runs of `make sweep` at fa2fbe2 (model/sweep/record.txt), on the extracted core, the circuit of the CI run above, which gave the same model_agreement (0.0354 °C) and model_dv_tc (-21.35 ppm/K) at tt. `make sweep` then runs the compiled model over 1 °C steps from -25 to 105 °C at each corner and from 1.62 to 3.6 V in 0.1 V steps at -25, 27 and 105 °C, and writes model/sweep/temperature_CORNER.csv and supply_CORNER.csv. The model runs 0.83 to 1.12 % faster than the transistors at the nine temperatures, an offset that the trim removes. Its linear supply terms, fitted to block runs at 27 °C, raise the model's frequency by 155 to 199 ppm from 1.8 to 3.6 V at the three corners and temperatures, where the transistors' rises by 103, 141 and 314 ppm at -25, 27 and 105 °C at tt in the CI run above, under 0.1 °C of reading, so supply figures are taken from the transistors.

## Layout

layout/core.py draws the core with klayout.db as one cell (0.092 mm²): the kit's npn13G2 cell in two common-centroid arrays with a ring of dummies, IHP PCells for the MOS, rppd and cmim devices, and the resistors as straight rppd segments joined by metal in one column beside the other bands, with R2a and R2b interleaved around R1 and the R3 string's fifteen equal units interleaved about its VL tap. Mirrors are interdigitated with dummies and each amplifier input pair is a cross-quad. Substrate ties keep every N+ area within 20 µm. doc/core_layout.png shows it. The GDS is built by `make layout` and is not committed.

signoff/core.toml signs off the drawn core alone: DRC, LVS, the reference window of the core under its loads at the three corners, and two kit rules measured by azotick/rules.py on the GDS (LU.b and the wide-line spacing on Metal1 to Metal5 and TopMetal2).

## Use

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository, together with ngspice and OpenVAF; .ci/run installs pytest and numpy with pip. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make sweep` (also `make`) | the model bench at each corner through signoff, then the compiled model over temperature and supply; writes model/sweep/ |
| `make record-spread`, `make record-trim`, `make record-supply` | outside CI: 200 mismatch samples of the untrimmed frequency, trimmed errors of TRIM_SAMPLES samples (150 by default, where an hour of 8 cores with RECORD_JOBS=8 holds about 115), and the supply bench at every corner; summaries in records/ (records/README.rst) |
| `python3 tools/plots.py build/signoff/azotick/spec` | outside CI: the datasheet's plots (doc/*.png) from a sign-off run and the model sweeps; needs matplotlib (`python3 -m pip install matplotlib`) |
| `make layout` | draws the core (build/layout/core.gds) with the python of the signoff tools, which has klayout |
| `make reference` | outside CI: builds commit 7f8134f from git in build/reference, runs its osc bench at tt and prints the CPU time of three reruns of that run alone, and their median, against which CI's CPU time is budgeted |
| `make test` | the test command: pytest on the measurement code, then the layout, then `signoff run` on each configuration in signoff/, whole |
| `bash .ci/run` | installs what it uses, runs `make test` and prints signoff/pending |
| `python3 tools/crossings.py NETLIST` | outside CI: the core, comparator and start-up benches at the crossings of the ranges, on an extracted core |

The benches in benches/ are plain ngspice decks. signoff runs each of them as a command bench of the azotick package (azotick.deck for the decks, azotick.benches for trim, supply and VDDD, azotick.loop for the two loops, azotick.headroom and azotick.oxide for the device margins), which simulates through the header and netlist that signoff hands it, with one ngspice thread and one folder a run. The decks include only the levels above the listed cells (relaxosc and azotick), so the core comes from signoff's netlist alone. Benches that need devices inside the core find them by their terminal nets at run time (azotick.netlist walks the whole deck's hierarchy), since the extracted core is flat and renumbered.

Every whole-circuit bench except the start-up bench starts from the core's operating point. The core is settled alone under its loads by a pseudo-transient and an operating point, and the whole circuit starts from .ic on every core node, the latch and the capacitor, which starts halfway down a discharge with the sink's dummy node where a running oscillator has it. The first rising edge of OUT ends the discarded first period after a quarter period. The period counts as settled after three whole periods whose decay leaves less than 20 ppm to come, or after two that differ by no more than 10 ppm, which a run expects only where a like run at the same temperature settled so. A run whose time step collapses is tried again with a 20 ns step limit and then with trapezoidal integration, each in a folder of its own, and a fallback run whose periods do not settle gives way to the next. The whole-circuit, power and start-up benches simulate signoff's netlist without the layout's shorted dummies, whose terminals all sit on one net, as the loop, headroom and oxide benches do; each bench prints how many it left out. Every ngspice run uses one solver thread. A deck refuses a run whose VH lies outside 0.5 to 0.7 V.

## Documents

doc/datasheet.rst is the datasheet for integrators, with its plots in doc/ (made by tools/plots.py). doc/design_review.rst holds the reviews of the plan and of the first circuit, with the test or run that covers each finding, and doc/design_notes.rst holds each design failure met so far with its cause and fix, and the crossing runs.
