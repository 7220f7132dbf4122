# Azotick

Azotick is an always-on die-temperature sensor for a power-management chip on IHP SG13G2. A PTAT current from an npn13G2 pair charges and discharges a 4.7 pF cap_cmim capacitor between two thresholds, VH and VL, taken from a sub-1 V Banba reference. Two comparators and a set-dominant latch turn the triangle on the capacitor into a square wave near 100 kHz at 27 °C, which drives one sg13g2_stdcell input of the sequencer's counter. The frequency is close to proportional to absolute temperature, and a two-point trim at 0 and 100 °C, linear in frequency, turns it into a reading.

The reference is given a small negative temperature coefficient (-47 ppm/K at tt, set by the ratio of R2 to R1 in the reference). Its drift cancels the bow of the period that comes from the rppd resistors, the comparator delay and the curvature of Vbe. With the coefficient at -390 ppm/K the worst trimmed residual at tt was 0.96 °C, and at -47 ppm/K it is 0.09 °C (trim bench at tt on the extracted core, in the CI run named under Results).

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
 +--ICHG--IDIS--ITAILH/L--ILOADH/L-------------VH 0.60 V---VL 0.30 V----+  |
      |     |       |         |                    |          |            |
 +----+-----+-------+---------+-------- relaxosc --+----------+------------+--+
 | 4.7 pF cap_cmim, 0.30 uA cascoded source always on, 0.60 uA cascoded      |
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

The figures below come from the CI run of .ci/run on a clean clone of commit 0ff4985, on 2026-12-26, with signoff 1.6c, with an empty HOME on this machine (8 cores). CI was green: the sensor's configuration ended in SIGNOFF OPEN, with every unmet row listed in signoff/pending (the three saturation rows), its two planted faults caught, and the core's configuration in SIGNOFF PASS. Every bench simulated the extracted netlist of the drawn core, less the layout's shorted dummies, together with the SPICE netlists of comparator, srlatch and outbuf and the project's relaxosc and azotick, so the trim rows and every other row of the sensor are figures of the extracted core. signoff words each row "on the schematic" because comparator, srlatch and outbuf have no layout.

Against the run before (fa54d29), three things changed the figures. The trim rows read the specification's fifteen temperatures, where that run read seven (trim_error 0.0920, 0.2107 and 0.1309 °C against 0.0921, 0.2106 and 0.1293 °C). The supply bench takes only 1.62 V, 3.6 V and the corner's own supply at -25 and 105 °C, so the steepest slopes of that run, at 105 °C between 3.3 and 3.6 V (0.120, 0.107 and 0.138 °C/V), are no longer taken in CI, and the row reads 0.081, 0.087 and 0.080 °C/V. The fixed-seed mismatch samples draw other device values, because the kit draws mismatch device by device in netlist order and the 70 shorted dummies are no longer in the simulated netlist, so freq_spread reads 4.02 % (3.31 %) and trim_error_mismatch 0.098 to 0.417 °C (0.085 to 0.614 °C); the 200-sample record gives 3.79 %. model_agreement moved from 0.0338 to 0.0292 °C, as the transistor runs now end on other capacitor cycles. Every other figure equals that run's to the digits printed, except vddd_shift, 0.001 °C higher at tt and slow_cold.

The extracted core was seen in the run as follows. Each bench folder holds cells.spice, the netlist that signoff hands the bench, with one subcircuit core: 284 devices named X0 to X283 and 1,433 extracted capacitors. The whole-circuit benches simulate simulated.spice beside it, the same netlist less 70 devices whose terminals all sit on one net (50 npn13G2 and 20 MOS dummies). The decks include only cells/relaxosc.spice and cells/azotick.spice, so no second core is defined, and the headroom bench's log names each core device by its extracted and its schematic name (xdut.xcore.x0 = xdut.xcore.xvref.xm1).

The first table gives the figure of each row at each corner and was generated by tools/results_table.py from the run's spec/values.csv. The second table is signoff's own spec/table.md of the run, with its verdict on each row. Rows that are not met are listed with their reasons in signoff/pending.

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| trim_error | ≤ 2 | °C | 0.092 | 0.2107 | 0.1309 |
| trim_error_mismatch | ≤ 2 | °C | 0.0978 to 0.4174 (10 values) |  |  |
| trim_error_stretch | ≤ 1 | °C | 0.092 | 0.2107 | 0.1309 |
| freq_27c | ≥ 60 and ≤ 160 | kHz | 100.6 | 82.69 | 124.5 |
| freq_spread | ≤ 0.05 |  | 0.04019 |  |  |
| function_tt | ≥ 60 and ≤ 160 | kHz | 100.6 |  |  |
| function | ≥ 40 and ≤ 60 | % | 50.09 | 50.14 | 49.91 |
| supply_sensitivity | ≤ 1 | °C/V | 0.0809 | 0.0869 | 0.0797 |
| power | ≤ 16 | µW | 7.918 |  |  |
| power_stretch | ≤ 8 | µW | 7.918 |  |  |
| startup | ≤ 200 | µs | 85.8 | 82.98 | 68.63 |
| pm_ptat | ≥ 45 | deg | 57.24 | 59.41 | 54.99 |
| pm_ref | ≥ 45 | deg | 83.9 | 85.56 | 82.9 |
| saturation | ≥ 0 | mV |  | -2.13 |  |
| model_agreement | ≤ 0.5 | °C | 0.0292 |  |  |
| saturation_fast_hot | ≥ 0 | mV |  |  | -70.2 to -69.59 (2 values) |
| saturation_slow_cold_3v6 | ≥ 0 | mV |  | -2.11 |  |
| oxide | ≤ 3.3 | V |  | 2.71 | 3.094 |
| oxide_power_up | ≤ 3.3 | V |  | 2.906 | 3.23 |
| oxide_vddd_off | ≤ 3.3 | V |  | 2.71 | 3.077 |
| comparator_delay | ≤ 175 | ns | 148.9 to 149.5 (2 values) |  |  |
| comparator_delay_share | ≤ 7 | % | 5.996 | 5.767 | 6.003 |
| vddd_shift | ≤ 0.5 | °C | 0.1579 | 0.2299 | 0.0914 |
| startup_crossing | ≤ 200 | µs |  |  | 56.89 |
| startup_quiet | ≤ 0 | edges | 0 | 0 | 0 |
| vddd_sequence | ≤ 200 | µs | 24.28 to 85.8 (3 values) | 36.36 to 82.99 (3 values) |  |
| vddd_sequence_quiet | ≤ 0 | edges | 0 to 0 (3 values) | 0 to 0 (3 values) |  |
| model_dv_tc | ≥ -145 and ≤ 55 | ppm/K | -45.25 |  |  |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error after two-point trim at 0 and 100 °C, -25 to 105 °C, extracted core | at most 2 | 0.2107 | °C | slow_cold | 0.092 | 0.2107 | met on the schematic |
| error after two-point trim, -25 to 105 °C, typical, fixed-seed mismatch | at most 2 | 0.4174 | °C | tt sample 1 | 0.0978 | 0.4174 | met on the schematic |
| error after two-point trim, -25 to 105 °C (stretch) | at most 1 | 0.2107 | °C | slow_cold | 0.092 | 0.2107 | met on the schematic (stretch) |
| untrimmed frequency at 27 °C | at least 60, at most 160 | 82.688 | kHz | slow_cold temp=27 | 82.688 | 124.52 | met on the schematic |
| untrimmed 1-sigma frequency spread at 27 °C, typical, 30 mismatch samples, before trim | at most 0.05 | 0.040193 |  | tt temp=27, sigma/mean of 30 samples | 0.040193 | 0.040193 | met on the schematic |
| whole circuit oscillates, typical corner | at least 60, at most 160 | 100.63 | kHz | tt | 100.63 | 100.63 | met on the schematic |
| whole circuit gives a square wave at each corner's own supply and temperature | at least 40, at most 60 | 50.138 | % | slow_cold | 49.911 | 50.138 | met on the schematic |
| supply sensitivity from 1.62 to 3.6 V at -25, 27 and 105 °C | at most 1 | 0.0869 | °C/V | slow_cold | 0.0797 | 0.0869 | met on the schematic |
| power at 1.8 V, 27 °C, typical | at most 16 | 7.9182 | µW | tt | 7.9182 | 7.9182 | met on the schematic |
| power at 1.8 V, 27 °C, typical (stretch) | at most 8 | 7.9182 | µW | tt | 7.9182 | 7.9182 | met on the schematic (stretch) |
| from a 10 µs supply ramp to both loops settled and a full output period | at most 200 | 85.803 | µs | tt | 68.627 | 85.803 | met on the schematic |
| phase margin of the PTAT generator loop | at least 45 | 54.992 | deg | fast_hot | 54.992 | 59.409 | met on the schematic |
| phase margin of the reference loop | at least 45 | 82.897 | deg | fast_hot | 82.897 | 85.565 | met on the schematic |
| smallest saturation margin of any amplifier transistor, 1.62 V, slow, -25 °C | at least 0 | -2.13 | mV | slow_cold | -2.13 | -2.13 | missed on the schematic |
| model against transistors, typical, nine temperatures, each trimmed at 0 and 100 °C | at most 0.5 | 0.0292 | °C | tt | 0.0292 | 0.0292 | met on the schematic |
| smallest saturation margin of any current source, mirror, cascode or amplifier transistor of the core and the oscillator, fast, 105 °C, at 1.62 and 3.6 V | at least 0 | -70.2 | mV | fast_hot vdd=3.6 | -70.2 | -69.59 | missed on the schematic |
| smallest saturation margin of any current source, mirror, cascode or amplifier transistor of the core and the oscillator, slow, -25 °C, 3.6 V | at least 0 | -2.11 | mV | slow_cold vdd=3.6 | -2.11 | -2.11 | missed on the schematic |
| largest gate-source, gate-drain or gate-bulk voltage of any MOS in steady state, 3.6 V | at most 3.3 | 3.0935 | V | fast_hot vdd=3.6 | 2.7101 | 3.0935 | met on the schematic |
| largest gate-source, gate-drain or gate-bulk voltage of any MOS while VDD and VDDD ramp from 0 together in 10 µs, over the whole 100 µs run | at most 3.3 | 3.2301 | V | fast_hot vdd=3.6 | 2.9063 | 3.2301 | met on the schematic |
| largest gate-source, gate-drain or gate-bulk voltage of any MOS with VDD ramped up and VDDD held at 0 V, over the last 30 µs of a 150 µs run | at most 3.3 | 3.0766 | V | fast_hot vdd=3.6 | 2.7101 | 3.0766 | met on the schematic |
| comparator delay at a 60 mV/µs ramp, at 1.62 and 3.6 V | at most 175 | 149.48 | ns | tt vdd=1.62 | 148.93 | 149.48 | met on the schematic |
| twice the sum of both comparator delays (4 t_d) as a share of the period, in the running oscillator at each corner's own supply and temperature | at most 7 | 6.003 | % | fast_hot | 5.767 | 6.003 | met on the schematic |
| reading shift at 27 °C when trimmed at VDDD 1.08 V and read at 1.32 V | at most 0.5 | 0.2299 | °C | slow_cold | 0.0914 | 0.2299 | met on the schematic |
| start-up at the fast corner, -25 °C and 1.62 V, where the PTAT start-up is weakest | at most 200 | 56.895 | µs | fast_hot temp=-25 tstop=0.0004 vdd=1.62 | 56.895 | 56.895 | met on the schematic |
| edges of OUT before VH first reaches 0.5 V, which a counter would count as periods | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| start-up with VDDD 10 µs before VDD, 10 µs after and 100 µs after, timed from the later supply | at most 200 | 85.804 | µs | tt vddd_delay=-1e-05 | 24.277 | 85.804 | met on the schematic |
| edges of OUT before VH first reaches 0.5 V with VDDD 10 µs before VDD, 10 µs after and 100 µs after | at most 0 | 0 | edges | tt vddd_delay=-1e-05 | 0 | 0 | met on the schematic |
| temperature coefficient of VH - VL at 27 °C, fitted by the model bench to the core's operating points from -25 to 105 °C | at least -145, at most 55 | -45.246 | ppm/K | tt | -45.246 | -45.246 | met on the schematic |

The core's configuration (signoff/core.toml) passed DRC, LVS and its parasitic extraction in the same run, met its eight rows (the reference window of the core under its loads at the three corners, LU.b at 11.5 µm against 20 µm, and the wide-line spacing on Metal1 to Metal5 and TopMetal2), and caught its planted layout fault by latchup_tie. The sensor's configuration caught both of its planted faults: the start-up fault by startup_crossing, and the reference fault (R2 and R3 shortened) by model_dv_tc.

## Release run

`signoff run signoff/azotick.toml --release` was run on a clean clone of 109ed39 (2026-12-25, 44.5 minutes while other runs shared the machine). It ended in SIGNOFF FAIL, as a release must while rows are open: spec passed 23 of 27 items, with the three saturation rows unmet and the pending row of model_agreement, which the run met (0.0353 °C), still listed. Lock and faults passed (2 of 2: startup_crossing caught the start-up fault, and model_dv_tc caught the reference fault at -320.4 ppm/K). The later commits remove that pending row. A release needs the saturation rows met or carried as out of reach with their records. The release run was not repeated after the power change of 2026-12-26, and a release would still fail on the same three saturation rows.

## Simulation cost

CI's CPU time is budgeted against a reference run that never changes: the osc run at tt of commit 7f8134f, 47.7 µs of the whole circuit from its operating point, rerun alone with one ngspice thread. `make reference` builds that commit from git in a scratch folder, runs its osc bench at tt and reruns the run three times. The ratio of CI's CPU time to the reference's, both taken on the same machine on the same day, must stay at most 280, so that a 2-core machine as slow as the slowest seen so far (a reference of 47.5 s) finishes CI in about 110 of its 120 minutes.

| Measurement | Value | Source |
|---|---|---|
| reference run, before the CI run | 28.34 s of CPU, the median of 30.22, 28.34 and 28.06 s | `python3 tools/reference.py` (the command of `make reference`) on this machine, alone, 2026-12-26 |
| reference run, after the CI run | 27.54 s, the median of 27.54, 27.14 and 28.07 s | the same |
| CI, .ci/run on a clean clone of 0ff4985 | 129.3 CPU-minutes (128.6 user, 0.7 system), 7,758 s, in 21.2 minutes (1,274 s) | the CI run under Results, from .ci/run's clock and `times` |
| ratio | 274 against the reference before the run, 282 against the one after | CI's CPU time over the reference's |
| CI, .ci/run on a clean clone of 6009b74, whose changes after 0ff4985 are in documents only | 129.8 CPU-minutes (129.0 user, 0.7 system), 7,785 s, in 21.5 minutes (1,288 s); the same verdicts and figures | the same |
| reference run, after that CI run | 28.44 s, the median of 28.44, 29.32 and 27.65 s; ratio 274 | the same |
| CI, .ci/run on a clean clone of a4b2dd7, whose one code change after 0ff4985 simulates nothing differently | 140.5 CPU-minutes (139.8 user, 0.8 system), 8,432 s, in 22.5 minutes (1,348 s); the same verdicts and figures | the same |
| reference run, after that CI run | 26.60 s, the median of 25.43, 26.60 and 32.94 s; ratio 317 | the same |

The machine is this session's own: a KVM guest with 8 cores of an AMD EPYC (family 25) and 23 GiB. The ratio sits at or above the limit of 280 (274 to 317 over three CI runs of the same simulations), and the item is open in signoff/pending (ci-budget). Two earlier CI runs of nearly the same work, on bde3cd0 and 14838a3, gave 272 and 298 against references of 28.44 and 27.75 s, because the CPU time of eight processes at once moves by about 7 % with the load on the host, and single reruns of the reference run from 25.8 to 31.7 s. At a ratio of 280 a 2-core machine whose reference takes 47.5 s would need about 111 minutes. For commit 7f8134f, with seven trim temperatures, the ratio was 364 (288.2 CPU-minutes over 47.5 s on a slower machine), and the full grid added about a third to it.

What brought the ratio down is in the design notes (Simulation cost): the layout's shorted dummies left out of whole-circuit runs, the held operating point started in gmin stepping, runs started halfway down a discharge with the sink's dummy node set, two whole periods after a like run at the same temperature that settled over two, a run margin of 0.1 periods, and a supply bench that keeps only the range's ends and the corner's own supply at -25 and 105 °C. Single benches at one corner, outside CI and with other runs on the machine, took these CPU times: trim 271 to 284 s at tt, 328 s at slow_cold and 317 s at fast_hot (15 runs each); supply 212 s at tt (11 runs); osc about 27 s a run; vddd 78 s and model 221 s at tt; start-up 470 s at tt for its five runs of 150 to 400 µs from a supply ramp; headroom 125 s at slow_cold (two runs). The trim bench at its ten mismatch samples is the largest part of CI.

In this CI run seven trim runs (at -25 to 0 °C, at slow_cold and in three mismatch samples) and one run of the model bench under its planted fault fell back after their time step collapsed, and each settled under the 20 ns step limit, which now comes before trapezoidal integration. No guessed run fell short and had to be made again at full length.

## Model

model/azotick.va is the behavioural model of the sensor for OpenVAF, with the ports of the top level (VDD, VDDD, VSS, OUT). It integrates phase on an internal node at f = 1/(2·ΔV/S + 4·t_d) and shapes OUT from the phase with finite edges, without events. ΔV is VH - VL, S the mean ramp slope of the capacitor (I_osc/C) and t_d the mean comparator delay. Each is a cubic in temperature about 27 °C, with a linear relative term in VDD.

The model bench (azotick.model, row model_agreement) runs the whole transistor circuit from its operating point at -25, -10, 0, 20, 40, 60, 80, 100 and 105 °C on the extracted core at the corner it runs, and fits the three terms to these runs: ΔV from the core's operating point under its loads, and S and t_d from the last whole capacitor cycle of each run, with two more runs at 27 °C at 1.62 and 3.6 V for the supply terms. It compiles the model with OpenVAF, runs it in ngspice at the nine temperatures, trims both at 0 and 100 °C and prints the largest difference between the two residual curves. The fitted terms are printed as figures too, and the row model_dv_tc holds the coefficient of VH - VL at tt.

| Corner | Residual gap (°C) | ΔV at 27 °C (mV) | its coefficient (ppm/K) | S at 27 °C (V/ms) | its coefficient (ppm/K) | t_d at 27 °C (ns) | its coefficient (ppm/K) |
|---|---|---|---|---|---|---|---|
| tt | 0.0353 | 299.14 | -45.2 | 64.63 | 3109 | 148.97 | -2081 |
| slow_cold | 0.0257 | 300.72 | -26.6 | 53.47 | 3111 | 186.55 | -1963 |
| fast_hot | 0.0328 | 298.10 | -60.5 | 79.58 | 3108 | 116.50 | -2207 |

These come from the model bench runs of `make sweep` at 109ed39 (model/sweep/record.txt), on the extracted core, before the dummy leg of the sink moved to VDDD. The CI run above gave model_agreement 0.0338 °C and model_dv_tc -45.25 ppm/K at tt. `make sweep` then runs the compiled model over 1 °C steps from -25 to 105 °C at each corner and from 1.62 to 3.6 V in 0.1 V steps at -25, 27 and 105 °C, and writes model/sweep/temperature_CORNER.csv and supply_CORNER.csv. The model runs 0.8 to 1.0 % faster than the transistors at every temperature, an offset that the trim removes. Its linear supply terms, fitted to block runs at 27 °C, raise the model's frequency by up to 42 ppm from 1.8 to 3.6 V, where the transistors' rises by 118 to 304 ppm in the CI run above, under 0.1 °C of reading, so supply figures are taken from the transistors.

## Layout

layout/core.py draws the core with klayout.db as one cell (0.091 mm²): the kit's npn13G2 cell in two common-centroid arrays with a ring of dummies, IHP PCells for the MOS, rppd and cmim devices, and the resistors as straight rppd segments joined by metal in one column beside the other bands, with R2a and R2b interleaved around R1. Mirrors are interdigitated with dummies and each amplifier input pair is a cross-quad. Substrate ties keep every N+ area within 20 µm. doc/core_layout.png shows it. The GDS is built by `make layout` and is not committed.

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
