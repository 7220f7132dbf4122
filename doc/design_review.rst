Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. Each fault that could be shown is listed below with its failing case, its severity, the change made and the run that covers it. A run named here is a bench of the sign-off configuration unless it is said to be outside CI. Where the covering run is not built yet, the row says so, and the item is on the pending list.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A PMOS-input five-transistor stage pulls its output only up to its own common source (0.8 to 1.25 V), while an inverter on VDD = 3.6 V trips near 1.7 V. S or R sticks at fast_hot and the oscillator stops. At 1.8 V the inverter sits at its trip point and draws crowbar current.
     - An NMOS common-source gain stage with a PTAT current-source load, then an inverter, both on VDDD. The trip point is near the NMOS threshold whatever VDD is.
     - Row function at fast_hot (3.6 V), row supply_sensitivity at 3.6 V, row comparator_delay at 1.62 and 3.6 V.
   * - S2
     - On a 0.15 to 0.2 µA tail the comparator delay is 0.25 to 0.38 µs and enters the period four times (9 to 15 % of it). With a trip point that follows VDD this alone gives 1.2 to 8 °C/V, and with PTAT tails the delay scales near T^-1/2.
     - 0.5 µA tails, trip point set on VDDD, 4 t_d at most 7 % of the period, C of about 4.7 pF (5.9 pF since VL moved to 0.6 VH, P2), the delay counted in the trim budget.
     - Rows supply_sensitivity, comparator_delay and comparator_delay_share. The model bench fits the whole loop delay at each threshold, comparator, latch and switch, as a cubic in temperature at each corner it runs (155.4 ns at 27 °C, -2083 ppm/K at tt, make sweep on 5f05fa3), against 148.8 ns of comparator delay.
   * - S3
     - A latch, switch drivers and a buffer on VDD = 3.6 V put 3.6 V on gates, above the 3.3 V that the hv MOS allow.
     - Everything that switches runs on VDDD (1.08 to 1.32 V).
     - Rows oxide (steady state at 3.6 V), oxide_power_up (over the 10 µs ramp to 3.6 V) and oxide_vddd_off (VDD at 3.6 V with VDDD held at 0), each at slow_cold and fast_hot, at most 3.3 V, all met in the CI run named in the README (3.09, 3.22 and 3.08 V at fast_hot). The PTAT start-up device once at 3.36 V is gated from top1 (design notes, Core), and the 3.53 V of power-up on the PTAT cascodes was removed at its cause (D3).
   * - S4
     - Below about 0.25 µA both reference diodes are off, R2a and R2b carry all the current and the amplifier sees no input. An operating point can settle with VH near 0.33 V, which runs without offset do not show.
     - The reference start-up is held on until VH passes 0.5 V. Every deck refuses a run whose VH lies outside 0.5 to 0.7 V.
     - Row startup at every corner and row startup_crossing at ff, 1.62 V, -25 °C, the case where the supply bench once found the reference not starting; the VH window in every deck. The planted start-up fault (tests/faults/unity_kick_mirror.patch, a kick mirror of one unit) is caught by startup_crossing in the CI run named in the README.
   * - S5
     - The comparator pair's source sits at VH + 0.78 V = 1.40 V at slow_cold, leaving 0.22 V under 1.62 V, while a cascoded tail needs 0.4 V.
     - A single long-L PMOS tail.
     - Row saturation at slow_cold, 1.62 V, over the amplifier transistors, each comparator's pair, tail and mirror at the crossing it decides, and row saturation_sources over the sources and sinks at slow_cold and fast_hot (CI run named in the README: the comparator tails keep 143 and 384 mV where the comparators decide, and the row's worst is 57.2 mV on the high comparator's mirror output).
   * - S6
     - About 280 transient runs of 2.5 periods at 30 s a period take 370 CPU-minutes against the 30-minute aim.
     - In the plan, transients start from an operating point with .ic on the capacitor and the latch (without uic). In the circuit that operating point does not converge, so each whole-circuit run starts from a 10 µs supply ramp and measures after 110 µs (about 15 periods at tt). One period costs at most 15 s of one core, and the measured cost is written in the README.
     - Every whole-circuit run starts from the core's operating point (C5), and CI's CPU time is budgeted against the reference run (P1); the README gives both for the CI run it names.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - M1
     - A two-point trim fitted to the period reads -37.6 °C at -25 °C, because f is proportional to T.
     - The trim is linear in frequency.
     - pytest case test_period_linear_trim_would_be_wrong.
   * - M2
     - The reference resistors of the plan gave VH = 0.589 V at -240 ppm/K rather than 0.60 V at -500 ppm/K. The flat point is near -270 ppm/K for rppd alone and near -400 ppm/K with the comparator delay.
     - R2 and R1 recomputed with the kit's Vbe, tuning started near -400 ppm/K. On the whole circuit the residual at -390 ppm/K was 0.96 °C, and the flat point came out near -50 ppm/K, so R2 was lengthened to give -47 ppm/K (0.08 °C at tt). With VL at 0.6 VH it was retuned to -21 ppm/K, which evens the worst errors of slow_cold and fast_hot (P2).
     - Row trim_error at every corner. The model bench fits VH - VL, its mean over a cycle of the running oscillator, at nine temperatures, and row model_dv_tc holds its coefficient at tt (-21.33 ppm/K in the CI run named in the README), with a planted fault that moves it (-292.7 ppm/K in that run's fault check).
   * - M3
     - The oscillator current was undercounted (0.65 to 0.75 µA, not 0.30 µA), and the comparator tails raise the total.
     - Power budget restated at 7.7 µW.
     - Row power at tt and the printed stretch row power_stretch.
   * - M4
     - The 8x npn units run at 6 nA with Vbe near 0.53 V, below the range in which the kit's model was fitted.
     - Kept, since more current per unit does not fit the power. The datasheet states the caveat.
     - The ptat operating point in the design notes: dVbe is 73.4 mV against Ut ln 16 = 71.7 mV at tt. The datasheet is not written yet.
   * - M5
     - A plain NOR latch gives Q = QB = 0 when S = R = 1 and races on release, which can happen while VH and VL are still near zero. VDDD ramping before or after VDD is untested.
     - R is gated by the inverse of S, so S and R together give Q = 1.
     - Row startup. The runs with VDDD 10 µs early and late, outside CI, have not been made yet.
   * - M6
     - A gate bank sized for 0.4 % mirror mismatch is about 6 pF and puts the amplifier's second pole near 75 kHz.
     - Gate bank at most 0.8 pF, mirror share of the spread 1.1 %.
     - Rows freq_spread, pm_ptat and pm_ref.
   * - M7
     - Switch charge injected into the capacitor grows with the gate swing, 0.14 °C/V with drivers on VDD.
     - Steering switches sit behind the sink's cascode and are driven from VDDD.
     - Row supply_sensitivity.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The switching delays depend on VDDD (1.08 to 1.32 V), and no budget, row or bench holds that. Trimmed at 1.08 V and read at 1.32 V, a 0.10 µA gain-stage load and a 0.12 V move of the inverter threshold shift t_d by about 12 ns, the period by 48 ns and the reading at 27 °C by about 1.3 °C.
     - The active edge of each comparator is the NMOS gain stage pulling down, so the inverter threshold hardly matters, and the switch drivers were widened to 1.5/3 µm. A block run with ideal bias gave 0.053 % (0.14 °C) from 1.08 to 1.32 V at 27 °C.
     - Row vddd_shift of the project: trimmed at VDDD 1.08 V, read at 27 °C at 1.08 and 1.32 V, at most 0.5 °C at every corner.

Review of the changed plan
--------------------------

The changed plan was worked through on the schematic before it was built, with the PTAT start-up taken as it stood with xm9 on base8 and the xm16 cascode. The cases were run outside CI on the core alone, on single blocks and on the whole circuit from a supply ramp. The settled-period check of the operating-point start held at tt, where periods 2 to 10 agreed within 1.4 ppm and the first whole period differed from the next by 10.5 ppm. The proposed fixes are as the reviewer gave them. What was built in answer is in the table after this one.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Proposed fix
     - Covered by
   * - D1
     - With xm9 on base8 the PTAT start-up never lets go at ss and 3.6 V. The start-up stack carries 0.26 µA at -25 °C and 0.19 µA at 105 °C, while xm9 with base8 on its gate (0.83 V and 0.71 V) sinks only 0.16 µA and 0.13 µA, so the kick stays on. The core then relaxes in bursts about 2 µs apart for as long as it runs. top1 and base8 reach 3.0 to 3.27 V, far above the 1.5 V allowed on an npn13G2 collector, VDD - PCASC reaches 3.55 V, and VH still swings between 0.26 and 0.69 V at 250 µs. With top1 on the gate xm9 sinks 0.27 µA and 0.25 µA, and the same two cases settle in 48 and 52 µs. A top1 detector in series with the base8 one sinks less than the base8 one alone, so the variant fails in the same way. From runs outside CI of the core alone from a 10 µs ramp and of xm9 alone (decks core_ramp and det).
     - Size the detector against the stack at its largest current. It must sink at least 0.26 µA at 0.83 V and 0.19 µA at 0.71 V at ss, which is about four times the present width. Then rerun ff, 1.62 V, -25 °C, where base8 sensing brought the core up in 39 µs and a stronger detector lets go sooner.
     - Row startup at the crossings ss, 3.6 V, -25 °C and 105 °C, recorded outside CI. The supply bench's 3.6 V points at slow_cold also fail while this stands (D2).
   * - D2
     - The core-alone settle (optran, then op) does not reach the operating point at every case that the whole-circuit benches need. It stops with "timestep too small" at ss, 3.6 V, -25 °C on the committed start-up, and with base8 sensing also at fast_hot, which is a CI corner. At ss, 3.6 V, 105 °C with base8 sensing, op converges to VH = 0.42 V with 5 nA in the 8x branch, which the VH window refuses. The supply bench at slow_cold needs both of its 3.6 V points, so that row cannot pass, and with base8 sensing every whole-circuit bench at fast_hot stops. The core alone from a 10 µs ramp settled the committed start-up at ss, 3.6 V, -25 °C in 48 µs. From runs outside CI (decks settle and core_ramp).
     - When optran fails or VH lies outside its window, settle the core alone from its own 10 µs ramp (about 150 µs) and start op from its end by .nodeset. Each point notes which route it took.
     - Row supply_sensitivity at slow_cold (its 3.6 V points at -25 and 105 °C) and every whole-circuit row at fast_hot.
   * - D3
     - No PMOS diode stack from VDD to PCASC both clamps the power-up and stays off in operation. During the 10 µs ramp to 3.6 V, xm6 pulls 4.2 to 7.1 µA from PCASC and VDD - PCASC peaks at 3.53 to 3.55 V at ff and ss, at both temperature ends. In steady state VDD - PCASC is 1.04 to 1.21 V and PCASC carries only about 70 nA, because xm5 is a quarter of a mirror unit (0.28 µA at fast_hot). Of 24 stacks tried (two to four diodes from 0.3/10 to 40/0.5 µm, bulk on VDD or on each source), every one that passes 7 µA below 3.3 V at ss, -25 °C leaks 51 nA or more at 1.16 V at fast_hot. The best is two 1/1 µm diodes with bulk on VDD, which clamp at 3.28 V. From runs outside CI (decks core_ramp and clamp).
     - Remove the cause instead. The surge comes from the kick into nbias (xm15), which xm6 copies, so either limit xm15 or give xm6 a gate that the kick does not reach. VDD - PCASC must then be judged over the ramp.
     - A gate-oxide figure taken over the 10 µs ramp to 3.6 V at ff and ss, at both temperature ends. The oxide row judges steady state only and cannot see this.
   * - D4
     - A weak pull-up on unready cannot hold reset while VDDD ramps. Sized for 28 nA at tt (0.5/80 µm, gate on VSS), it must first charge its own channel, so unready lags VDDD and even falls 0.09 V below VSS. With VDDD 10 µs after VDD at tt, OUT gives 10 edges from 17.8 to 27.3 µs before VH passes 0.5 V at 28.7 µs. Eight of them come at VH of 0.02 to 0.05 V while unready is still low, which is C7 again, and two at VH of 0.42 to 0.46 V after xm28 releases. With both supplies together at fast_hot OUT gives 24 edges before VH passes 0.5 V at 25.5 µs. From whole-circuit runs outside CI from the supply ramp (deck whole_ramp) with xm29 changed as planned.
     - Make unready rise with VDDD, for example by a capacitor from VDDD to unready several times the node's own capacitance (the channel of a 0.5/80 µm pull-up alone is about 40 µm²). Take the release from a level referred to the reference (D5).
     - Row startup with a limit on the early edges of OUT at every corner and in both VDDD orders. The startup bench prints early_edges, but no row holds it, and VDDD-order runs at tt and slow_cold alone miss the fast_hot case.
   * - D5
     - The release level of the hold moves with the corner and misses the 0.5 V that the planned check demands. With its gate on VSS, the present 0.5/4 µm xm29 carries 0.26 µA at slow_cold and 0.96 µA at fast_hot, not 20 to 40 nA. xm28 then needs VH = 0.62 V at slow_cold, above that corner's settled VH of 0.602 V, so reset is never released there. A 0.5/80 µm pull-up carries 12 nA at slow_cold, 28 nA at tt, 46 nA at fast_hot and 54 nA at ff, 1.62 V, -25 °C, and releases at VH = 0.53, 0.42, 0.25 and 0.45 V respectively. From a DC sweep of VH outside CI (deck hold).
     - Release on a level referred to the reference rather than to the threshold of xm28, for example the vref start-up detector, which already holds until VH passes 0.5 V. Otherwise the check must be stated at the hold's own release level.
     - Row startup with the early-edge limit at slow_cold and fast_hot, where the release is highest and lowest.
   * - D6
     - Even where the hold works, OUT rises once before the reference is ready. The hold blocks reset only, and with vc below VL the set-dominant latch sets Q as soon as VDDD is up. At slow_cold OUT rises at 12.2 µs with VH at 0.015 V, while VH passes 0.5 V at 37.7 µs. A "no edge" check therefore fails a start that is otherwise clean, and a counter counts one period too many. From a whole-circuit run outside CI (deck whole_ramp).
     - Hold Q low while the reference is not ready by masking set as well as forcing reset. The first rising edge of OUT is then the first real period, and the check can require no edge at all.
     - Row startup with the early-edge limit in every supply order.
   * - D7
     - The bound on vc with VDDD off is highest where the oxide row does not look. Three diode-connected NMOS at 0.25 µA hold vc 0.6 to 0.7 V higher at ss, -25 °C than at ff, 105 °C (1/1 µm gives 2.64 V against 1.97 V, 2/10 µm 3.12 V against 2.41 V, and 0.3/10 µm 4.11 V against 3.52 V). With VDDD off, the gate-drain voltage of xlow.xm4 equals vc, so a stack that passes at fast_hot can exceed 3.3 V at ss, -25 °C, 3.6 V. At vc = 0.65 V and fast_hot the same stacks leak 0.12 nA, 81 pA and 8 pA, so a stack near 1/1 µm meets both ends. From DC runs outside CI (deck stack).
     - Size the stack for its bound at ss, -25 °C, 3.6 V and for its leakage at ff, 105 °C.
     - The oxide check with VDDD off at the crossing ss, -25 °C, 3.6 V as well as at fast_hot.
   * - D8
     - The supply slope between neighbouring points can come from the solver. The fallback settings of the whole-circuit runs (trap, then a 20 ns step) give periods that agree with the first settings only within 0.02 %. A point that falls back beside one that does not can therefore be off by 200 ppm, which over the 0.18 V step from 1.62 to 1.8 V is 0.30 °C/V at 27 °C and 0.42 °C/V at 105 °C (1 °C is 0.37 % and 0.26 % of f). That is most of the 0.45 °C/V budget. By hand.
     - Run every supply point of one temperature under the settings that any point of it needed, and rerun the set when one falls back. Print the settings with each point.
     - Row supply_sensitivity at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - ID
     - Built
     - Covered by
   * - D1
     - xm9 widened to 2/2 µm on base8. The core alone from a 10 µs ramp settled at ss, 3.6 V at both temperature ends and at ff, 1.62 V, -25 °C (outside CI).
     - Row startup_crossing (ff, -25 °C, 1.62 V) and the crossing runs in the design notes, which include ss, 3.6 V at -25 and 105 °C.
   * - D2
     - On the extracted core the optran settle reached VH = 0.602 V at ss, -25 °C, 3.6 V and 0.599 V at ss, 105 °C, 3.6 V (outside CI), so no ramp fallback was added. A failed settle stops the run with its log, never a figure.
     - Row supply_sensitivity at slow_cold, whose 3.6 V points are those cases.
   * - D3
     - The kick into nbias (xm15) reduced to 0.5/4 µm instead of a clamp.
     - Row oxide_power_up, over the 10 µs ramp to 3.6 V at slow_cold and fast_hot.
   * - D4
     - A 500 fF capacitor from VDDD to unready, a 0.3/100 µm pull-up with its gate on VSS.
     - Rows startup_quiet at every corner and vddd_sequence_quiet at tt, slow_cold and fast_hot with VDDD 10 µs early, 10 µs late and 100 µs late.
   * - D5
     - The release no longer follows the threshold of xm28 alone. Once xm28 conducts, a copy of the sink reference (60 nA, 45 nA since the sink legs widened for P2) discharges unready over a few microseconds, so VH is inside its window before the first edge. The first edge came at VH of 0.526 to 0.597 V in the runs outside CI listed in the design notes.
     - Rows startup_quiet and vddd_sequence_quiet, which count OUT edges before VH first reaches 0.5 V.
   * - D6
     - While unready is high, set is pulled low and Q is held low, so the capacitor sits discharged and OUT low.
     - The same rows, with no edge allowed.
   * - D7
     - No diode stack. A PMOS xm32 from vc to VSS with its gate on VDDD holds vc near one PMOS threshold while VDDD is off (0.76 V at ss, -25 °C, 3.6 V and 0.53 V at ff, 105 °C, outside CI) and is off in operation.
     - Row oxide_vddd_off at slow_cold and fast_hot, 3.6 V.
   * - D8
     - Runs now start from the core's operating point on the extracted core, where the fallbacks were taken in none of the 31 osc runs at tt. The supply bench reads each point from the settled period of its own run.
     - Row supply_sensitivity at every corner. The fallbacks taken in the CI run are counted in the design notes.

Review of the first circuit
---------------------------

The landed first circuit was read device by device and run outside CI on the schematic, at the cases its benches did not reach. Each finding is listed with its failing case, severity, fix and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - VDD at 3.6 V with VDDD off. The IDIS replica switch opened, vc charged to VDD and 36 gate-terminal pairs on 15 MOS exceeded 3.3 V at ff, 105 °C.
     - serious
     - A second replica switch (xm31) gated by ncasc and a vc clamp (xm32) gated by VDDD. vc settles at 0.53 V (ff, 105 °C) and 0.76 V (ss, -25 °C) from power-up with VDDD at 0.
     - Row oxide_vddd_off at slow_cold and fast_hot, 3.6 V, judged over the last 30 µs of a 150 µs run from power-up.
   * - C2
     - Start-up at ff, 1.62 V, -25 °C took 220.6 µs against 200 µs.
     - serious
     - PTAT start-up detector on base8, 2/2 µm (see D1).
     - Row startup_crossing.
   * - C3
     - The loop and headroom benches reached inside the core by instance name, which a flat extracted core does not have.
     - serious
     - azotick.netlist walks the whole deck's hierarchy, azotick.loop breaks each loop by nets, and the headroom and oxide benches find their devices by terminal nets at run time. The generated headroom deck is retired.
     - Rows pm_ptat, pm_ref, saturation, saturation_slow_cold_3v6, saturation_fast_hot, saturation_sources, saturation_recovery, oxide, oxide_power_up and oxide_vddd_off, all on the extracted core.
   * - C4
     - The supply figure depended on an unsettled point, and only the end points were run.
     - serious
     - Runs start from the core's operating point with a settled-period check, and the supply bench prints the largest slope between neighbouring supplies. It ran 1.62, 1.8, 2.5, 3.3 and 3.6 V at each temperature. Since P1 it runs all five at 27 °C and only 1.62 V, 3.6 V and the corner's own supply at -25 and 105 °C, and ``make record-supply`` takes all five at every temperature.
     - Row supply_sensitivity at every corner.
   * - C5
     - The whole circuit's operating point did not converge, so every run paid a 110 µs ramp and CI took 40 to 47 minutes on 8 cores.
     - serious
     - The core is settled alone and the whole circuit starts from .ic on every core node, the capacitor and the latch. The resistor column of the drawn core cut the cost of a run on the extracted core from 127 s to 44 s at tt. Every ngspice run uses one solver thread. The KLU solver, a 200 ns step ceiling in the oscillation deck, a discharge-first start and run lengths guessed from the run before brought a run at tt to 23.5 s and CI to 120.8 CPU-minutes in 18.4 minutes on 8 cores, and to 139.3 CPU-minutes in 26.0 minutes with the model bench and its fault.
     - The CI duration, its CPU time and the cost of one run are in the README.
   * - C6
     - A single period cannot resolve 0.1 °C, because the period jitter from the comparators and the reference is 3 to 7 ns at 27 °C against 3.3 ns for 0.1 °C.
     - minor
     - The datasheet gives the estimate from .noise: 14.8 ns of white period jitter at 27 °C, and with the flicker of the reference and the charge current about 20,000 periods for 0.1 °C (0.13 °C over 1,000). A threshold error lengthens both ramps, which the plan's figure left out.
     - Datasheet, period jitter section; design notes.
   * - C7
     - With VDDD 10 µs after VDD at tt, OUT gave four pulses 0.1 µs wide while VH was below 0.03 V.
     - serious
     - The hold masks set and holds Q low, and follows a VDDD ramp through its capacitor (see D4 to D6).
     - Rows startup_quiet, vddd_sequence and vddd_sequence_quiet.
   * - C8
     - The saturation list left out the core's mirrors and bias bank and was judged at slow_cold only. The comparator delay was judged at tt only (208 ns at slow_cold). freq_spread was 4.19 % from 30 samples. The PTAT start-up stack draws 0.23 µA at 3.6 V, 105 °C. The library listed ptat and vref beside their child ota.
     - minor
     - Saturation covers every current source, mirror and cascode of the core and the oscillator; a rule of the bench that still left out the discharge cascodes and a reference cascode was mended (design notes). The comparator delay is printed at every corner. The library lists the drawn core, comparator, srlatch and outbuf. The spread is taken up in C10. The start-up stack's current is left as it is, because the power row is judged at 1.8 V and 27 °C, where the whole sensor meets the 8 µW stretch row (C9).
     - Rows saturation, saturation_slow_cold_3v6, saturation_fast_hot and saturation_sources, met since the discharge stack changed (P2), and saturation_recovery, unmet at fast_hot and pending with its attempts (design notes, Saturation); rows comparator_delay_share and freq_spread.
   * - C9
     - The dummy leg of the sink moved from VDD to VDDD to meet the 8 µW stretch row. Cases worked through: VDDD at 1.08 V, slow and cold, where a diode-connected dummy load sat about 0.4 V above ground and left the dummy cascode xm20 6.5 mV of saturation margin; VDDD absent with VDD at 3.6 V; the 0.6 µA pulses on VDDD.
     - minor
     - The dummy PMOS has its gate on VSS, so the dummy node stays within a few tens of mV of VDDD and xm20 keeps 790 mV. With VDDD absent both steering switches are open and the leg draws nothing. The pulses are the sink's own current and do not change the capacitor's.
     - Rows power and power_stretch at tt, saturation at both extreme corners (xm20 is judged as a cascode), oxide_vddd_off, vddd_shift and vddd_sequence.
   * - C10
     - The frequency spread was 3.79 % over 200 samples against the plan's 3.2 %. Enlarging the matched devices adds gate capacitance to the PTAT loop, to the reference's drive node and, in the oscillator, to IDIS.
     - minor
     - None kept. Larger amplifier loads, mirrors, bank copies and sink units gave 3.40 % but, in their CI run, took oxide_power_up to 3.333 V at fast_hot, left the planted start-up fault with no start at all and took CI to 170 CPU-minutes. A 20/20 µm amplifier pair took pm_ptat to 36.7°, and larger comparator devices cost comparator_delay_share or the saturation margin (design notes, Frequency spread by block). The budget stays open in signoff/pending.
     - Rows freq_spread, oxide_power_up, pm_ptat, comparator_delay_share and the start-up fault; the spread record, SPREAD_FIGURE. The plan's 3.2 % is a design target and not a limit of the specification, whose 5 % is met; the target and the record stand in the design notes and the datasheet.
   * - C11
     - The model's linear supply terms, fitted at 27 °C alone, raised its frequency by 155 to 199 ppm from 1.8 to 3.6 V at every temperature, where the transistors' rose by 103, 141 and 314 ppm at -25, 27 and 105 °C (make sweep on fa2fbe2). Before the dummy leg of the sink moved to VDDD the model's change had the wrong sign (model sweeps of 109ed39 against the supply bench of that circuit), and no row noticed either.
     - minor
     - ΔV, S and t_d are split by threshold crossings, and each carries a quadratic in VDD whose coefficients move linearly with temperature, fitted at 0 and 80 °C (design notes, Model).
     - Row model_supply_change at tt: the model's change from 1.62 to 3.6 V against the transistors' at -25 and 105 °C, where no supply term is fitted, within 100 ppm (49 ppm in the model bench of make sweep on 5f05fa3).

The second review of the plan left three cases open, and they are answered as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failing case
     - Covered by
   * - 2
     - The trim rows ran on the schematic, not on the extracted core.
     - The core has its layout key, so trim_error at every corner and trim_error_mismatch run on its extracted netlist.
   * - 3
     - VDDD off was untested.
     - C1 above, row oxide_vddd_off.
   * - 4
     - The supply bench's end points could hide a steep or non-monotonic error between them.
     - C4 above, row supply_sensitivity with the neighbour slope at 27 °C; at the temperature ends the bench keeps the range's ends and the corner's own supply (P1), and the supply record takes every supply.

Review of the plan for the standing specification
-------------------------------------------------

The changed plan (the trim grid, where saturation is judged, the CI budget, the counter, the drawn oscillator and the macro) was worked through by hand by a reviewer who had no part in it. The findings that concern the other parts are answered with the work that builds them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The CI estimate took one period at tt as the cost of a run. Under full load a whole-circuit run averaged 34.8 s of one core against 26.8 s alone, so the full grid's 309 whole-circuit runs would cost about 180 CPU-minutes, and the same CI cost 151 CPU-minutes on one machine and 288 on another. A budget in CPU-minutes does not hold from one machine to the next.
     - serious
     - CI is budgeted against the osc run at tt of 7f8134f, rerun alone on the same machine the same day, at most 280 such runs (``make reference``). The layout's shorted dummies are left out of whole-circuit runs, the held operating point goes straight to gmin stepping, runs start halfway down a discharge with the sink's dummy node set, two whole periods are enough near 27 °C, and the supply bench keeps only the range's ends and the corner's own supply at the temperature ends (design notes, Simulation cost).
     - CI's ratio to the reference run in the README, from the CI run named there.
   * - P2
     - Judging sources only up to the deciding crossing misses the overshoot, whose sink current sets the delay terms. At fast_hot the stack under vc needs 0.300 V (cascode 0.131 V, legs 0.169 V) against VL = 0.296 V and vc down to 0.286 V, so xosc.xm19 sits at -60 to -70 mV at any ncasc. Raising VH instead would take it over 0.65 V with its overshoot.
     - serious
     - The headroom bench judges the sources, sinks, mirrors and cascodes from one turning point of vc to the next (row saturation_sources), the amplifier transistors with each comparator at the crossing it decides (the locked row and its project rows at the other corners), and prints each comparator at its recovery crossing (row saturation_recovery). VL is tapped at 0.6 VH by a new tap of the R3 string, 9 of 15 equal units, in the schematic and the layout script; the capacitor grew to 5.9 pF to hold the period, the sink legs to 10/20 µm, and the ncasc diode to 0.46/20 µm with 0.2 pF on ncasc. The comparator mirrors are 1/4 µm, which gives the mirror outputs margin where the comparators decide (design notes, Saturation).
     - Rows saturation_sources and saturation_fast_hot at fast_hot, 1.62 and 3.6 V (26.1 and 26.6 mV on the sources, 12.0 and 12.4 mV on the amplifiers in the CI run named in the README), and saturation_recovery, which is missed at fast_hot and pending.

The reviewer also held that moving the comparators' judging instant changes the locked saturation row without a circuit change. It stands as planned, since a fully tipped five-transistor stage, which the specification prescribes, must leave one device out of saturation to bound its swing; the recovery crossing keeps its own printed row, and the circuit did change (P2).
