# Azotick

Azotick is an always-on die-temperature sensor for a power-management chip on IHP SG13G2. A PTAT current from an npn13G2 pair charges and discharges a 4.7 pF cap_cmim capacitor between two thresholds, VH and VL, taken from a sub-1 V Banba reference. Two comparators and a set-dominant latch turn the triangle on the capacitor into a square wave near 100 kHz at 27 °C, which drives one sg13g2_stdcell input of the sequencer's counter. The frequency is close to proportional to absolute temperature, and a two-point trim at 0 and 100 °C, linear in frequency, turns it into a reading.

The reference is given a small negative temperature coefficient (-47 ppm/K at tt, set by the ratio of R2 to R1 in the reference). Its drift cancels the bow of the period that comes from the rppd resistors, the comparator delay and the curvature of Vbe. With the coefficient at -390 ppm/K the worst trimmed residual at tt was 0.96 °C, and at -47 ppm/K it is 0.08 °C (trim bench, schematic, tt).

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

Each block is one hand-written SPICE subcircuit under cells/, on the kit's sg13_hv MOS, npn13G2, rppd and cap_cmim devices, with junction areas and estimated wire loads (the kit's cparasitic element).

| Cell | Contents | Ports |
|---|---|---|
| ota | two-stage Miller error amplifier, weak-inversion NMOS cross-quad input pair, 0.20 µA | VDD VSS INP INN OUT IBIAS |
| ptat | 36 npn13G2 units (4 and 32), R_ptat, R_E, cascoded PMOS mirror 2:1, ota, start-up, PCASC generator | VDD VSS PBIAS PCASC |
| vref | Banba reference with 18 npn13G2 units (2 and 16), R3 string, filter capacitors, ota, start-up | VDD VSS PBIAS PCASC VH VL |
| core | ptat, vref and the bias bank | VDD VSS VH VL ICHG IDIS ITAILH ITAILL ILOADH ILOADL |
| comparator | PMOS-input 5T stage with a single long-L tail, NMOS gain stage with a PTAT load and an inverter on VDDD | VDD VDDD VSS INP INN OUT ITAIL ILOAD |
| srlatch | NOR latch with R gated by the inverse of S | VDDD VSS S R Q QB |
| outbuf | two inverters | VDDD VSS IN OUT |
| relaxosc | capacitor, source, steered sink, two comparators, latch, switch drivers, reference-ready hold | VDD VDDD VSS VH VL ICHG IDIS ITAILH ITAILL ILOADH ILOADL Q |
| azotick | top level: core, relaxosc, outbuf | VDD VDDD VSS OUT |

## Results

RESULTS

## Use

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make` | runs the whole sensor at tt from -25 to 105 °C through the trim bench and prints the frequency and the trimmed residual at each temperature |
| `make test` | the test command: pytest on the measurement code, then `signoff run` on each configuration in signoff/, whole |
| `bash .ci/run` | installs what it uses, runs `make test` and prints signoff/pending |

The benches live in benches/ as plain ngspice decks. The trim, supply, VDDD and loop benches are command benches in the azotick package, which simulate through the header and netlist that signoff hands them, one ngspice thread and one folder a run. benches/headroom.sp is generated by benches/make_headroom.py from the cells.

Every whole-circuit bench starts from a 10 µs ramp of both supplies and measures after 110 µs, because the circuit's operating point does not converge (see doc/design_notes.rst). A deck refuses a run whose VH lies outside 0.5 to 0.7 V.

## Simulation cost

One simulated period of the whole circuit at tt costs 4.6 s of one core, against a budget of 15 s. That figure is the difference between runs of the osc deck to 90 µs (34.3 s) and to 130 µs (53.0 s), which holds four periods, on this machine with one ngspice thread. A whole-circuit run from power-up to 150 µs costs about a minute of one core at tt and two at fast_hot, because the measurement waits for the core to settle.

CIRUN

## Documents

doc/design_review.rst holds the review of the plan with the test or run that covers each finding, and doc/design_notes.rst holds each design failure met so far with its cause and fix.
