Design notes
============

Each design failure met during the work is kept here with its cause and its fix. Figures come from schematic runs of single blocks at tt unless a corner is named.

Block operating points
----------------------

These figures come from block runs outside signoff, on the schematic, with the blocks' neighbours replaced by ideal bias where a row says so. The whole-circuit figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - PTAT branch currents I8 / I1 (nA)
     - 199.9 / 399.8
     - 150.1 / 300.2
     - 279.1 / 558.2
   * - dVbe of the 1:8 pair against Ut ln 16 (mV)
     - 73.40 / 71.71
     - 60.16 / 59.29
     - 93.74 / 90.35
   * - emitter lift VE (V)
     - 0.247
     - 0.203
     - 0.316
   * - ota DC gain, unity-gain frequency
     - 115 dB, 61 kHz
     - 115 dB, 68 kHz
     - 113 dB, 54 kHz
   * - ota offset, 40 fixed-seed samples (sigma)
     - 1.13 mV
     -
     -
   * - comparator delay at 64 mV/µs, ideal bias (ns)
     - 150
     - 174
     - 119

The 8x units run at 6 nA each, where Vbe is near 0.53 V. That is below the range in which the kit's npn13G2 model was fitted, so the curvature there is an extrapolation of the model.

Whole circuit
-------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The whole circuit's operating point does not converge, with or without .ic on the capacitor and the latch
     - The ptat and vref loops each have a low-current state, and their nodes carry nanoamperes through megaohms. Gmin and source stepping fail at every corner. The "low-current state" that ngspice reported was where its 10 µs transient fallback stopped, not a DC solution, and the oscillator has no DC solution while it runs.
     - The core is settled alone under its loads by a pseudo-transient (optran) and an operating point. The whole circuit then starts from .ic on every core node, with the capacitor 20 mV below VL and the latch set, and the first period is discarded. A run at tt costs about a quarter of the former 110 µs ramp. The start-up bench alone keeps the supply ramp.
   * - Trimmed residual of 0.96 °C at tt with VH at -390 ppm/K, a bow with +0.96 °C at -25 °C and -0.89 °C at 50 °C
     - The starting coefficient over-corrected. With R·ΔV rising by the rppd's 170 ppm/K, the comparator delay shrinking with temperature and the curvature of Vbe, the flat point of this circuit lies near -50 ppm/K, not -400 ppm/K.
     - R2a and R2b lengthened from 4629 to 5840 µm (VH at -47 ppm/K in a core run from -25 to 105 °C) and the R3 string from 2 x 1475 to 2 x 1697 µm to hold VH at 0.598 V. The worst residual at tt is 0.08 °C (trim bench, schematic).
   * - No oscillation by 110 µs at ff, 1.62 V, -25 °C (supply bench of fast_hot): VH is 0.4 mV at 110 µs, and from a ramp settle_us is 220.6 µs
     - The PTAT generator's start-up is too weak at that crossing. The detector that switches the kick off (xm9, 0.6/5 µm on top1) already sank most of the kick current while top1 sat near 0.59 V, so only a trickle reached the loop.
     - xm9 moved to base8, which stays low until the 8x branch conducts. The core alone from a 10 µs ramp then reaches VH = 0.5 V in 28 µs at that crossing (outside CI). The crossing is held by the row startup_crossing.
   * - With xm9 on base8 the PTAT start-up never let go at ss, 3.6 V, and the core relaxed in bursts about 2 µs apart
     - The start-up stack carries 0.26 µA at ss, 3.6 V, -25 °C, while a 0.6/5 µm detector with base8 on its gate sinks only 0.16 µA, so the kick stays on.
     - xm9 widened to 2/2 µm, which sinks the stack's current at every corner. The core alone from a 10 µs ramp settled at all eight tested corners and crossings, VH passing 0.5 V between 13 and 43 µs (outside CI).
   * - 3.36 V from gate to drain on the PTAT start-up device xm10 at fast_hot in steady state, above the 3.3 V limit
     - Its drain (kick) rests near VDD once the start-up is off, while its gate sits near 0.24 V.
     - An NMOS cascode xm16 with its gate on PBIAS between xm10 and kick, as in the reference's start-up. The oxide row holds it at 1.62 and 3.6 V.
   * - VDD - PCASC reached 3.53 V during the 10 µs power-up at fast_hot, above the 3.3 V limit on the PTAT cascodes
     - The kick into nbias (xm15, 2/2 µm) drove xm6 to pull 4 to 7 µA from PCASC while the ramp lasted. No diode clamp from VDD to PCASC both clamps that current below 3.3 V at ss and stays off at fast_hot.
     - xm15 reduced to 0.5/4 µm, which removes the surge at its source. VDD - PCASC then peaks at 2.18 V or less at every tested corner and crossing (core alone from a 10 µs ramp, outside CI). The row oxide_power_up judges the whole sensor over the ramp.
   * - The loop benches' ac operating point does not converge at fast_hot, even from the settled node voltages
     - The same convergence failure as the whole circuit's operating point, here at 3.6 V and 105 °C.
     - At fast_hot the loop benches read the loop gain from a tone transient instead of the ac analysis (see the core table). Block runs outside signoff with stand-in loads had given 57.3° for ptat and 82° for vref (with an earlier form of its start-up) at fast_hot.
   * - The trim bench refused runs at 50 °C at slow_cold and fast_hot as still settling, although VH had settled
     - VH carries about 2 mV peak to peak of comparator kickback, and the drift check compared two instantaneous samples of it.
     - The osc deck compares the means of VH over the first and the last 10 µs of the measurement window.
   * - A mismatch run at 105 °C counted as failed on a harmless solver warning
     - The measurement code treated ngspice's "singular matrix" warning during gmin stepping as a failure.
     - Only errors, collapsed steps and aborted runs fail a run, and a pytest case holds each kind of line.
   * - The power-up transient stalled with "timestep too small" near 30 µs
     - While the reference was still below 50 mV the comparators toggled the latch every few nanoseconds, because VH - VL was only tens of millivolts.
     - A reference-ready hold in the oscillator: an NMOS on VH against a 12 nA PTAT pull-up holds reset low until VH passes about 0.35 V (0.49 V slow_cold, 0.12 V fast_hot). The oscillator then starts once, cleanly. The hold was later changed (see the rows on VDDD order below).
   * - With the default tolerances the run stalled at comparator edges, and the period differed by 1.4 % between option sets
     - The default charge tolerance (10 fC) is coarse against the capacitor's charge per nanosecond (0.3 fC), so the edges were integrated loosely.
     - abstol = 1e-13 and chgtol = 1e-16 in every whole-circuit deck. At tt the period then agrees within 0.02 % with abstol = 1e-14 and chgtol = 1e-17 and with reltol = 2e-5.
   * - "Timestep too small" at a comparator edge, reported at the PTAT generator's first npn (tt, -25 °C, 73.6 µs), although no core node moved
     - A numerical stall of the step control at the switching edge. The same run passes with reltol = 5e-5, with a 20 ns step limit or with trapezoidal integration, and those three give the same frequency within 0.004 %. A smaller gmin (1e-13) also passes but moves the frequency by 1 %, so it is not used.
     - reltol = 5e-5 in every whole-circuit deck, and every whole-circuit bench runs through azotick.runs, which tries the deck as written, then with trapezoidal integration, then with a 20 ns step limit, and keeps each attempt in its own folder (trap, step).
   * - On the extracted core the step still collapsed in some runs at -25 °C, always at the npn13G2 of the reference's top1 diode (supply bench at tt, -25 °C, 2.5 V, at 47.514 µs)
     - The extraction writes each npn13G2 without selft = 0, so the kit's default turns self-heating on and each unit gets a thermal node. At 6 nA and 0.9 V a unit dissipates 5 nW, which its thermal resistance (about 11 kK/W) turns into 60 µK, so the node matters nothing physically but is stiff. In the failing run top1 and the emitter moved by less than 0.1 µV over the last 0.1 µs before the collapse, and the comparator edge came 50 ns later. The same deck with selft = 0 on that one unit passed (runs outside CI, from the supply bench's folder).
     - The cause is numerical, so the fallback chain stays. The extracted netlist is signoff's and is not edited. The runs that fell back in the CI run are counted in the README.
   * - With VDDD 10 µs after VDD at tt, OUT gave four pulses 0.1 µs wide near 29 µs while VH was below 0.03 V, and with both supplies together one rising edge came before the reference was ready
     - The hold blocked reset only. Its pull-up needs a bias from the core and lags a VDDD ramp, and with vc below VL the set-dominant latch set Q as soon as VDDD came up.
     - While unready is high the hold masks set and holds Q low, so the capacitor stays discharged and OUT low. A 500 fF capacitor from VDDD makes unready follow a VDDD ramp, the pull-up is a 0.3/100 µm PMOS with its gate on VSS, and a 60 nA copy of the sink reference behind xm28 lets unready fall over a few microseconds once VH passes about 0.4 V. In whole-circuit runs from a ramp on the extracted core (outside CI) the first edge of OUT came at VH = 0.572 V (tt, VDDD 10 µs late), 0.526 V (fast_hot), and 0.597 V (slow_cold, VDDD 10 µs early and late), with no edge before VH passed 0.5 V. The rows startup_quiet and vddd_sequence_quiet hold it in CI.
   * - After the discharge stack change, one edge of OUT before VH reached 0.5 V at fast_hot (startup_quiet), the first edge at VH = 0.490 V, and the same with VDDD 10 µs early or late
     - The release by the 60 nA copy came about 0.15 µs earlier against VH than on the circuit before, whose first edge at fast_hot came at VH = 0.52 V, about 0.5 µs after VH reached 0.5 V. What moved it was not isolated: without the new 0.2 pF on ncasc the early edge stayed. A 680 fF capacitor on unready gave its first edge at VH = 0.516 V.
     - The release copy xm34 takes 0.45 of a sink leg instead of 0.6 (4.5/20 µm against the 10/20 µm legs, 45 nA at tt): the first edge comes at VH = 0.527 V at fast_hot and 0.602 V at slow_cold (signoff sim of the start-up bench at both corners outside CI, extracted core). The release stays a race between the rise of VH and the discharge of unready, with 0.6 µs to spare at ss, 105 °C, 3.6 V (Crossing runs). A release on a level referred to the reference, as D5 of the review proposed, would end the race and is not built.
   * - With VDDD off and VDD at 3.6 V, 36 gate-terminal pairs on 15 MOS exceeded 3.3 V at ff, 105 °C
     - The IDIS replica switch (xm9, gate on VDDD) opened, so IDIS rose to VDD, pcasc fell to 0.05 V and vc charged to VDD with both steering switches open.
     - A second switch xm31 with its gate on ncasc, in parallel with xm9, keeps the replica leg closed without VDDD, and a PMOS xm32 from vc to VSS with its gate on VDDD clamps vc while VDDD is off and stays off in operation. From power-up with VDDD at 0 (outside CI, 150 µs) vc settles at 0.53 V, pcasc at 2.49 V and IDIS at 0.53 V at ff, 105 °C, 3.6 V, and vc at 0.76 V at ss, -25 °C, 3.6 V. The row oxide_vddd_off judges every MOS in that state.
   * - A whole-circuit run on the first extracted core cost 127 s of one core at tt against 22 s on the schematic
     - The first drawing split the resistors into 338 rppd segments of 66 µm, and each r3_cmc instance costs about 0.33 s a run. Coupling capacitors added about a third.
     - The resistors moved into one column beside the other bands, with segments as tall as the core (77 segments, 0.084 mm² in all). A run at tt then costs 44 s (both figures from runs outside CI with the same deck).
   * - The CI run of commit 4e6ee30 gave no trimmed figure for mismatch sample 3: its run at -25 °C collapsed at an 8x npn13G2 at 24 µs, and the trapezoidal fallback finished but its last period was 0.68 % short (11.822 µs against three periods of 11.903 µs), so the settled check refused it
     - The fallback chain handed on only runs that collapsed. A fallback that finished with a stray period ended the chain, although the step-limited fallback had not been tried.
     - A fallback run whose periods disagree now gives way to the next fallback; the run as written is still judged by its caller alone. The step-limited run of the same deck settled at 11.9026 µs, within 0.004 % of the trapezoidal run's first periods (run outside CI, from that CI run's folder). pytest cases hold the order of the chain.
   * - The same CI run took 280.6 CPU-minutes (user and system) in 52.4 minutes on 8 cores, against a budget of 150
     - The run holds about 194 whole-circuit runs (trim at 7 temperatures on 13 corners and samples, 45 supply points, 36 frequency runs, VDDD and start-up runs), and one run at tt costs 45 s of CPU on the extracted core, where it cost 22 s with the schematic core. ngspice also ran two OpenMP threads a run unless told otherwise, against the project's rule of one.
     - azotick.runs sets one solver thread at the head of every .control block and refuses a deck without one. The next CI run took 275.3 CPU-minutes, so the threads were not the cause. The budget stays open on the pending list (ci-cpu). The attempts on record are the resistor column (127 s to 44 s a run), the operating-point start (a quarter of the former ramp's cost) and the single thread. Where the cost lies, from the osc run at tt rerun outside CI: 45.0 s with the extracted core as signoff hands it, 31.4 s with its 1,433 extracted capacitors taken out, and 22 s earlier with the schematic core, whose 11 rppd stand against 74 drawn segments.
   * - The next CI run still took 262.6 CPU-minutes, with whole-circuit runs of 5.5 periods at tt and 6.8 at fast_hot
     - Every run lasted 4.4 periods of the slow corner, although the settled check needs the first rising edge and three whole periods after it, which came at 4.02 periods. Of about 1,000 time steps a period, 900 fall in five clusters of sub-nanosecond steps at the comparator and latch edges, so the cost per step (the sparse solver on the extracted matrix) and the count of periods set the run time. The core's settle ran a 200 µs pseudo-transient in 100 ns steps (6.6 s).
     - Four changes, each measured outside CI on decks from that run's folders: the KLU solver (osc run at tt, 27 °C: 39.1 s to 29.6 s, period within 1 ppm; the slow_cold start-up deck: 254 s to 43 s, settle_us within 0.001 µs), a 200 ns step ceiling in the oscillation deck (-7 %, period +3 ppm), the core's settle in 1 µs steps (2.7 s, VH and VL the same to seven digits), and a discharge-first start, so the first rising edge comes at 0.515 periods. Each run's length is now guessed from the run before it in the same bench (the period scaled by T^0.85 toward a hotter run, one more edge where the last two compared periods still differed by more than 10 ppm), and the first run of a bench expects the slow corner's period. A run that falls short is made again at the full length. The start-up deck keeps 50 ns, because with 200 ns the start-up runs at slow_cold collapsed at npn13G2 x283 near 134 µs in every fallback in the CI run of 7c22a9b (122.1 CPU-minutes in 18.4 minutes, red for that reason alone). The CI run of dcbc8cc, with the start-up deck back at 50 ns, was green in 18.4 minutes with 120.8 CPU-minutes, and its figures agree with the run before within the settled check's 20 ppm (README). Tried and not kept: chgtol = 1e-15 (-31 % CPU, residuals within 0.003 °C, but the run at -25 °C collapsed in both tries), reltol = 1e-4 (collapsed at 30 µs) and chgtol = 1e-14 (collapsed at once). Measured and left: the 50 dummy npn13G2 units of the extracted core cost 17 % of a run (32.4 s against 39.1 s with the dummies taken out of a copy of the netlist), and they stay, because the arrays need their dummy ring.
   * - In the CI run of 7c22a9b the start-up runs at slow_cold failed in every fallback, and the step-limited fallback ran the deck unchanged
     - The 200 ns step ceiling, tried in the start-up deck too, let the time step collapse at npn13G2 x283 near 134 µs. The step fallback matched only a .tran whose length is one token, so it left the start-up deck's expression ({tstop + abs(vddd_delay)}) without its 20 ns limit and silently repeated the run.
     - The start-up deck is back at 50 ns, which passed the same deck in 43 s with KLU (settle_us 83.666 µs as before). The step fallback now limits a length given as an expression and fails on a deck with no such .tran line, with pytest cases for both.

Temperature grid
----------------

Commit c0120e0 cut the trim bench from the specification's fifteen temperatures to seven (-25, 0, 25, 50, 75, 100 and 105 °C) to save CI time, and no pending row, note or README line said so. The fifteen (-25, -20, -10, 0, 10 … 100 and 105 °C) are back at every corner and mismatch sample. The trim record and the plot script refuse a trim table on any other grid (trim.check_grid), and a pytest case fails on a grid other than the specification's.

What the thinner grid changed was measured on commit 7f8134f with only the grid restored (signoff sim of the trim bench at each corner, outside CI, extracted core). The worst residual came to 0.0921, 0.2106 and 0.1305 °C at tt, slow_cold and fast_hot, against 0.0921, 0.2106 and 0.1293 °C from the seven. At tt and slow_cold the worst point is -25 °C, which both grids hold. At fast_hot the bottom of the bow lies at 70 °C (-0.131 °C), between the seven's 50 and 75 °C. Of the ten mismatch samples on the fifteen (CI run named in the README), six have their worst point at -25 °C and four at 60, 70 or 80 °C, none of which the seven held, and their worst errors run from 0.098 to 0.417 °C.

Simulation cost
---------------

CI is budgeted against a reference run that never changes: the osc run at tt of commit 7f8134f (47.7 µs from the operating point), rerun alone with one thread. ``make reference`` builds that commit from git in build/reference and prints the CPU time of three reruns and their median. CI's CPU time over the reference's, on the same machine on the same day, was 364 for 7f8134f (288.2 CPU-minutes over 47.5 s on a slower machine, 151.3 CPU-minutes over 23.5 s here), and the full grid adds about a third. The limit is 280, so that a 2-core machine twice as slow finishes within CI's 120 minutes. Each change below was measured outside CI on decks or benches of the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Change
     - Measured
     - Periods
   * - The layout's shorted dummies (50 npn13G2 units and 20 MOS with every terminal on one net) are left out of the netlist that whole-circuit benches simulate, as the loop, headroom and oxide benches already did
     - osc deck: 26.8 to 20.1 s of analysis at tt (-25 %), 34.1 to 28.7 s at fast_hot (-16 %); 2,776 to 2,186 circuit equations. At slow_cold the same deck with the dummies left out collapsed at 7.3 µs on the npn13G2 x283, as other runs of that corner do, and is handled by the fallbacks
     - within 0.4 ppm at tt, the same to the last digit at fast_hot
   * - The whole circuit's held operating point goes straight to gmin stepping (.options noopiter), since plain Newton steps never converged on it, even with 1,000 iterations
     - operating point 5.1 to 3.3 s at tt; osc deck 28.7 to 25.6 s at fast_hot (-11 %)
     - the same to the last digit
   * - A run starts halfway down a discharge instead of just above VH, with the sink's dummy node (dummy_side) held where the running oscillator has it at that point: 0.418 V at 27 °C and 0.84 mV/K for the first run of a bench, the like run's value moved by 0.84 mV/K after it. The first rising edge comes at 0.250 periods instead of 0.515
     - trim bench at 15 temperatures, simulated time of all its runs: 788 to 506 µs at tt, 779 to 631 µs at slow_cold, 579 to 476 µs at fast_hot, the fallbacks included
     - see the trim tables below
   * - Two whole periods after the first rising edge are enough where they differ by no more than 10 ppm, and three are needed elsewhere. A run expects two only after a like run at the same temperature that settled over two (the supply bench's further supplies, the VDDD bench's second run); every first run expects three
     - a run over two whole periods costs about a quarter less than one over three. In the CI run of bde3cd0, whose first runs near 27 °C still expected two, 21 of the 30 mismatch samples of the osc bench were made again at full length, because their first whole period lay 18 to 68 ppm out, so first runs now expect three
     - 9.93702 µs against 9.93700 µs at tt, 27 °C
   * - The supply bench keeps its five supplies at 27 °C and only 1.62 V, 3.6 V and the corner's own supply at -25 and 105 °C (11 runs at tt, 9 at slow_cold and fast_hot, 45 to 31 in all). ``make record-supply`` still takes all five at every temperature
     - supply bench at tt: 212 s of CPU for 11 runs
     - see below
   * - A run whose time step collapses is tried first with a 20 ns step limit and then with trapezoidal integration, the reverse of the former order
     - a step-limited run costs about 1.4 times a plain one
     - trapezoidal runs came out 46, 46 and 50 ppm slow against plain runs of the same point (tt at -20 °C; slow_cold at -10 and 0 °C); step-limited runs of the last two came out 12 ppm slow

Leaving the dummies out changes the fixed-seed mismatch samples, because the kit draws each device's mismatch in turn in netlist order and the dummies took draws of their own. The samples of CI are therefore other samples of the same distribution: freq_spread reads 4.02 % over the thirty where the samples before gave 3.31 %, against 3.79 % (95 % bound 4.13 %) over the 200 of the spread record, and every sample's frequency at 27 °C differs from its namesake's before by 0.02 to 15 %. The nominal runs are unchanged.

The dummy node is the one node whose memory carries over from one cycle to the next. While the sink discharges the capacitor, dummy_side floats between the open dummy switch and the dummy cascode and creeps up through the cascode's subthreshold current (0.35 V just after the switch opens, 0.435 V at the end of the discharge at tt, 27 °C). An operating point puts it at its asymptote, 0.677 V, and the charge it then gives up when the dummy switch closes made the first whole period 392 ppm short. Held at 0.418 V the first whole period lies within 4 ppm of the settled one at tt, 27 °C, within 6 ppm at slow_cold and 22 ppm at fast_hot. Away from 27 °C it lies 10 to 75 ppm out, because the bias lines of the source and sink (ncasc and pcasc about 2 mV, the sink node 2.2 mV) settle to their switching average over the first periods, and in mismatch samples at 27 °C it lies 18 to 68 ppm out, so two whole periods serve only where a like run at the same temperature has shown them to. VH's mean is not judged over two whole periods: a start halfway down a ramp leaves a charge on the thresholds' filters that moves VH and VL together by 70 to 100 ppm over the first period while the period moves by 3.5 ppm (tt, 27 °C). The step that the check allows over two periods bounds what is left to come because the later steps of every run here decayed by a ratio of 0.03 to 0.25 a period. The lower ncasc of the discharge stack change (Saturation) moved the node down: halfway down a discharge it sits at 0.376 V at 27 °C and rises 0.85 mV/K at all three corners, within 3 mV of that line from -25 to 105 °C (signoff sim of the trim bench at each corner outside CI, extracted core), so the first guess takes that line.

The trim bench on the fifteen temperatures, before (7f8134f, grid restored) and after these changes, on the same machine with other runs beside it:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Worst residual, before and after
     - Largest frequency difference at a point
     - CPU of the bench, before and after
   * - tt
     - 0.0921 and 0.0920 °C
     - 46.5 ppm at -20 °C, where the run before fell back to trapezoidal integration; 5.0 ppm elsewhere
     - 515 s and 271 s
   * - slow_cold
     - 0.2106 and 0.2107 °C
     - 12.3 ppm at -10 °C, where the run after fell back to the step limit; 4.0 ppm elsewhere
     - 448 s and 328 s
   * - fast_hot
     - 0.1305 and 0.1309 °C
     - 5.0 ppm
     - 526 s and 317 s

Solver options tried on the osc deck at tt and not kept: trtol = 10 (-9 % of CPU, period -22 ppm), trtol = 14 (-15 %, -48 ppm) and trtol = 20 (-21 %, and one period 9,376 ppm short); itl4 = 20 and 40 (no change, since every one of the 1,800 rejected time points of a run is rejected for its truncation error, not for Newton's method); the core's settle over 100 µs instead of 200 µs (VH off by up to 680 ppm at slow_cold, 105 °C, where 200, 400 and 800 µs agree within 0.05 ppm) and in 2 or 5 µs steps (about 5 % less of a settle that is a fifth of a run, VH within 0.13 ppm; not kept, for too little gain); and the core's operating point by Newton's method from the like run's, with every node of it as .nodeset (0.4 s against 3.5 s, VH within 0.26 ppm of the pseudo-transient's). 7 of 56 steps along the trim benches' temperatures, all at 60 °C and above, diverged to NaN, and an operating point that has diverged leaves a pseudo-transient in the same deck nothing to start from. With Newton's method alone (gminsteps and srcsteps at 0) a divergence fails within 2 s and the pseudo-transient can follow in a deck of its own, but the trim bench at tt then took 270 s against 284 s, and its frequencies moved by 4 to 8 ppm against runs that settled by the pseudo-transient, so a bench in which some runs fall back carries a step of that size between them (trim_error at tt 0.0904 against 0.0920 °C). It was not kept.

The CPU time of a whole CI run moves with the load that the host puts on eight processes at once. Two CI runs on clean clones, of bde3cd0 and of 14838a3, took 7,733 and 8,257 s of CPU although the second simulated 7 % less (the osc bench's mismatch samples no longer made again at full length), while the reference run alone took 28.44, 28.53 and 27.75 s over the same two hours. The ratio of the first was 272, that of the second 298, so one CI run gives the ratio within about 7 %. The run margin was then cut from 0.2 to 0.1 periods, since guesses scaled from a like run err 0.3 to 1 % long and a first guess takes the slowest corner's period, which saves about 3 % of every whole-circuit run. The CI run of 0ff4985, with every change above, took 7,758 s of CPU, 274 reference runs against the reference taken just before it (28.34 s) and 282 against the one just after (27.54 s). Two further CI runs of the same simulations, of 6009b74 and a4b2dd7, gave 274 and 317 (7,785 s over 28.44 s, 8,432 s over 26.60 s), so the ratio is not held under 280 and the item stays open (ci-budget). What is left lies, by the single-bench CPU times in the README, in the trim bench's ten mismatch samples (150 runs, about 45 % of CI), the start-up bench's eleven runs of 150 to 400 µs from a supply ramp in 50 ns steps (about 12 %), the core's pseudo-transient settle of about 3.5 s before each whole-circuit run (about 12 %), and the third whole period that most runs still need. With VL at 0.6 VH and the other changes of the Saturation section, which keep the period and the number of runs, the CI run of fa2fbe2 took 7,655 s of CPU, 278 and 267 reference runs against the references just before and after it (27.54 and 28.63 s), and the CI run of 2609492 before it 7,512 s, 275 and 273. The CI run of b14d232, with the same simulations, took 8,022 s against references of 31.61 and 30.43 s, 254 and 264, on a host that ran slower that hour, and the CI run of 47b4100, the same simulations again, 8,166 s against 28.33 and 28.70 s, 288 and 285. The model's supply terms took the model bench from eleven to nineteen whole-circuit runs, and the CI run of 48ea52b took 8,064 s against references of 28.99 and 26.11 s, 278 and 309, that of fa3b3a1, the same simulations, 7,886 s against 27.94 and 29.00 s, 282 and 272, and that of ba5d5bb 7,872 s against 27.99 and 26.70 s, 281 and 295.

Crossing runs
-------------

The short benches of the core, the comparators and the start-up were run once at the crossings of the ranges by tools/crossings.py, outside CI, on the extracted core of the drawn layout with the resistor column and on the final reference-ready hold. The passives column names the res, cap and hbt corner. Every run met its row, so no case was added to CI beyond startup_crossing.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 8 12 12 12 12 10

   * - MOS
     - Passives
     - Temp (°C)
     - VDD (V)
     - VH (V)
     - ICHG ref (nA)
     - Comparator delay (ns)
     - settle_us
     - Early edges
   * - ss
     - wcs
     - -25
     - 3.6
     - 0.6019
     - 78.4
     - 207.4
     - 79.8
     - 0
   * - ss
     - wcs
     - 105
     - 3.6
     - 0.5993
     - 116.4
     - 160.2
     - 70.8
     - 0
   * - ff
     - bcs
     - 105
     - 1.62
     - 0.5931
     - 142.1
     - 98.2
     - 64.1
     - 0
   * - ff
     - bcs
     - -25
     - 1.62
     - 0.5976
     - 95.6
     - 131.8
     - 55.1
     - 0
   * - ss
     - bcs
     - -25
     - 1.62
     - 0.5976
     - 95.5
     - 157.7
     - 58.6
     - 0
   * - ff
     - wcs
     - 105
     - 3.6
     - 0.5994
     - 116.5
     - 127.3
     - 81.3
     - 0

An earlier pass of the same runs, with a 300 fF capacitor on unready, gave one early edge at ff, 105 °C, 1.62 V: the first edge came 0.1 µs before VH reached 0.5 V (0.4975 V). The 500 fF capacitor delays the release enough that the first edge there comes at VH = 0.526 V.

The crossing runs were made again on the circuit with VL at 0.6 VH, the 10/20 µm sink legs and the 0.45-leg release copy (tools/crossings.py on the extracted core of a signoff sim run of 2609492, outside CI). Every run met its row. VL came to 0.357 to 0.361 V, the comparator delay to 94.6 ns (ff, 105 °C, 1.62 V) to 210.3 ns (ss, -25 °C, 3.6 V), and no start-up gave an edge before VH reached 0.5 V. The first edge came at VH = 0.509 V at ss, 105 °C, 3.6 V (0.6 µs after VH reached 0.5 V), 0.520 V at ff, 105 °C, 1.62 V and 0.525 V at ff with wcs passives, and at 0.595 to 0.606 V at the cold crossings, read from each run's startup.txt.

Oscillator and comparators
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Comparator delay 223 ns, above the 175 ns budget
     - The 4/4 µm input pair ran in moderate inversion (gm 2.9 µS) and the 3/8 µm mirror load was slow.
     - An 8/1.5 µm pair and a narrow 1.5/4 µm mirror. The delay is 150 ns.
   * - Low comparator tripped 22 ns early at fast_hot
     - With a 1/8 µm mirror its pair entered triode at VL near 0.29 V.
     - The 1.5/4 µm mirror.
   * - Charge current 10 % low (0.27 µA)
     - The 0.5/10 µm cascode-bias diode left too little drain voltage on the source mirror, which went into triode.
     - A 0.3/40 µm diode.
   * - Sink ratio 2 % low at slow_cold
     - The plain IDIS diode ran at 0.62 V drain against 0.19 V on the sink legs.
     - The IDIS diode is a replica of one sink leg, with its switch and cascode.
   * - VDDD sensitivity of 0.10 % (0.27 °C from 1.08 to 1.32 V)
     - The switch drivers were slow, so the current handover moved with VDDD. A one-stage reset path in the latch did not help.
     - 1.5/3 µm switch drivers, giving 0.053 % (0.14 °C).
   * - Latch initial condition ignored
     - An .ic on a subcircuit's port name has no hierarchical node, so ngspice ignores it with a warning and the latch starts discharging.
     - The decks set the nets that the latch ports connect to (xdut.q and xdut.xosc.qb).
   * - A measure of a threshold written as {vddd/2} inside .control failed
     - ngspice substitutes no parameters in .control lines.
     - The decks read the threshold from the saved supply node (half = 0.5 * v(vddd)[0]).
   * - The headroom bench left out the discharge cascodes (relaxosc xm19 and xm20) and the reference's top1 cascode (vref xm2) as current limits of a logic stage
     - The rule meant for the hold's release limit, a source whose net feeds only a detector stage, took any MOS whose net was shared with switches alone, and the cascodes sit on the drains of the steering switches.
     - Only a net shared with nothing but a stage that drives switches marks a current limit, and a pytest case holds a cascode above a steering switch. The bench then judges xm19 at +14.9 mV at slow_cold and -69.7 mV at fast_hot (signoff sim of the headroom bench outside CI, extracted core); see Saturation below.
   * - The dummy cascode xm20 kept only 6.5 mV of saturation margin at slow_cold, 1.08 V VDDD, after the dummy leg was moved from VDD to VDDD for the power stretch
     - The dummy load was a PMOS diode, which set the dummy node a threshold under VDDD, about 0.4 V when slow and cold.
     - The dummy PMOS has its gate on VSS, so the node sits a few tens of mV under VDDD and xm20 keeps 790 mV (headroom bench at slow_cold, extracted core, outside CI).
   * - Discharge cascode xosc.xm19 out of saturation at the end of each discharge at fast_hot (-60 to -70 mV), and still -32 mV with VL tapped at 0.571 VH
     - The stack under vc needs about 0.30 V at 105 °C (cascode 0.131 V, 5/20 µm legs 0.173 V in moderate inversion), while vc fell to 10 mV under VL = 0.296 V.
     - VL tapped at 0.6 VH by a new tap of the R3 string in the schematic and the layout script, 10/20 µm sink legs, the ncasc diode sized to share what is left between legs and cascode (Saturation below).
   * - ncasc pulled down 17 mV for about 0.1 µs at every handover, which took the sink legs 6 mV under their steady margin
     - The sources of the 24/1 µm cascodes jump by about 0.1 V at each handover and couple through their gates into ncasc, which only the 0.1 µA diode holds.
     - 0.2 pF from ncasc to VSS.
   * - Comparator mirror outputs at the edge of saturation where the comparators decide (9 to 13 mV at slow_cold, 0.2 to 3.3 mV at fast_hot)
     - Before the deciding crossing the stage node rests low with xm6 at the edge of triode, and the 1.5/4 µm mirror's vdsat is 0.19 V at 105 °C.
     - 1/4 µm mirrors, which lift the stage's resting level (12.3 mV at fast_hot, 57.4 mV at slow_cold) and shorten the delay (Saturation below).
   * - In the CI run of 2609492 freq_spread had no value, because mismatch sample 1 of the osc bench failed
     - Its low comparator tripped about 8.4 mV before the ramp reached VL, more than the 7.7 mV by which the ramp overshoots VL at tt with the 5.9 pF capacitor, so the ramp turned 0.74 mV above VL and the threshold timing found no crossing. The period itself was settled (106.36 kHz).
     - The osc bench prints the frequency and duty cycle of such a run and no delay figures, with the reason in its log, so freq_spread takes the sample and a row that needs the delays at a corner has no value (pytest cases on a generated waveform whose ramp turns 1 mV above VL).

Saturation
----------

The headroom bench (azotick/headroom.py) prints three figures, and its log lists every held MOS under the figure that judges it, with the rows that hold that figure, the margin and the instant.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Figure
     - Rows
     - Devices and where they are judged
   * - sat_margin_mv
     - saturation (locked, slow_cold, 1.62 V), saturation_slow_cold_3v6, saturation_fast_hot
     - The amplifier transistors. Each error amplifier's pair, tail, mirror load and second stage in every sample of the whole half periods of the ramp. Each comparator's pair, tail and mirror at the crossing it decides: vc falling through VL for the low comparator, vc rising through VH for the high one, found as the input on the mirror diode's side passing above the other input.
   * - source_margin_mv
     - saturation_sources (slow_cold and fast_hot, 1.62 and 3.6 V)
     - Every other held current source, sink, mirror, cascode and diode of the core and the oscillator, from one turning point of vc to the next (a maximum above VH to the following minimum below VL, and back), the overshoot past each threshold included. A device is judged in the half periods in which it carries, halfway through, at least 90 % of its largest such current, so a steered cascode is judged in its own half periods, and there in each sample in which it carries at least 90 % of that current, so it is not judged while its switch turns it off.
   * - recovery_margin_mv
     - saturation_recovery (slow_cold and fast_hot, 1.62 and 3.6 V)
     - Each comparator's pair, tail and mirror at its other crossing, while it recovers from overdrive. The set-dominant latch has changed state by then, so this crossing does not time the period.

The bench refuses a run in which the two comparators do not share the ramp, in which the ramp does not turn alternately above VH and below VL, or in which a comparator's stage node does not stand higher after its deciding crossings than after its recovery crossings. Until this change the saturation rows judged every held MOS while it carried at least 90 % of its largest current and the comparator stages at each crossing of their inputs; the same 89 MOS are judged now (fast_hot, 3.6 V, with 9 start-up devices idle in both), each in one of the three figures.

The discharge stack at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With VL tapped at the middle of the R3 string (0.296 V at fast_hot) the stack under vc needed 0.30 V at 105 °C, the cascode xm19 0.131 V and the 5/20 µm sink legs 0.173 V, while vc fell to 0.286 V, so xm19 sat at -60 to -70 mV at the end of each discharge at any bias of ncasc. The change below moves VL to 0.6 VH and widens the sink legs. Each step was a signoff sim of the headroom bench at slow_cold and fast_hot, 1.62 and 3.6 V, and of the osc bench at the three corners, outside CI, on the extracted core; the figures are at fast_hot, 3.6 V.

.. list-table::
   :header-rows: 1
   :widths: 6 46 48

   * - Step
     - Change
     - Result
   * - 1
     - VL tapped 8 units up a string of 14 (0.571 VH, 0.339 V at fast_hot), capacitor 5.5 pF to hold the period
     - xm19 -32.0 mV at the end of the discharge (vc 0.329 V), the legs +50 mV there, so 24 mV of slack in the stack; delay share 6.33 % at tt
   * - 2
     - Step 1 with the ncasc diode 0.5/20, 0.75/20 and 1.2/20 µm instead of 0.3/20 µm, which lowers ncasc
     - xm19 +6.4 mV with the legs at -6.5 mV (0.5 µm), the legs -45 and -87 mV (0.75 and 1.2 µm). The legs' worst instant is 15 to 25 ns after each minimum of vc: at the handover the sources of the 24/1 µm cascodes jump by about 0.1 V and pull ncasc down 17 mV, and its 0.1 µA diode takes about 0.1 µs to bring it back
   * - 3
     - VL tapped 9 units up a string of 15 (0.6 VH, 0.356 V at fast_hot), capacitor 5.9 pF, sink legs and replica 10/20 µm (release and pcasc copies scaled with them), ncasc diode 0.43/20 µm and 0.2 pF from ncasc to VSS
     - xm19 +21.3 mV, legs +35.1 mV; slow_cold legs +46.3 mV; delay share 6.26 to 6.48 %
   * - 4
     - Step 3 with the ncasc diode 0.46/20 µm (kept)
     - Sources +26.6 mV at fast_hot, on the legs' replica xm8 just after a handover, and +40.3 mV on the legs at slow_cold

With the comparator mirrors, the release copy and the reference retune below, the CI run of fa2fbe2 gave saturation_sources 40.0 and 40.3 mV at slow_cold and 26.1 and 26.6 mV at fast_hot (1.62 and 3.6 V), the locked saturation row 57.2 mV, saturation_slow_cold_3v6 57.8 mV and saturation_fast_hot 12.0 and 12.4 mV. At fast_hot, 3.6 V, xm19 keeps 29.6 mV and the sink legs 28.2 mV at the end of a discharge, and the legs' replica xm8 26.6 mV 12 ns into a charge, while ncasc recovers from the handover.

The cost is a smaller window: VH - VL is 0.4 VH rather than 0.5 VH, so the capacitor grew from 4.7 to 5.9 pF (62.6 µm square) to keep the period near 10 µs, and a comparator offset is a 25 % larger share of the window. VH is unchanged, so with its overshoot vc peaks at 0.610 V at slow_cold, under the 0.65 V of the specification, and at fast_hot vc falls to 0.349 V, 8 mV under VL (headroom bench waveforms, signoff sim at both corners outside CI, extracted core).

Comparator mirror at the deciding crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before its deciding crossing a comparator's stage node rests low, with the mirror output xm6 at the edge of triode, and it rises only as the crossing comes. At the crossing the mirror outputs kept 9 to 13 mV at slow_cold, 1.62 V (read in a review from the waveforms of the CI run of 0ff4985, which are not kept) and 0.2 to 3.3 mV at fast_hot after step 1. A narrower mirror lifts the stage's resting level, a wider one lowers it. On step 4, deciding-crossing margin of the mirror outputs at fast_hot and slow_cold (1.62 V), and the delay share at tt:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mirror
     - fast_hot
     - slow_cold
     - delay share
   * - 3/4 µm (on step 3)
     - -9.9 mV
     - 25.6 mV
     - 7.12 to 7.68 %
   * - 1.5/6 µm
     - -23.1 mV
     - 5.7 mV
     - 6.57 to 6.81 %
   * - 1.5/4 µm (before)
     - 2.9 mV
     - 44.8 mV
     - 6.26 to 6.48 %
   * - 1/4 µm (kept)
     - 12.3 mV
     - 57.4 mV
     - 5.80 to 6.00 %

The 1/4 µm mirror keeps its length, so its share of the comparator offset, near 1/L in strong inversion, does not grow.

Recovery crossing
~~~~~~~~~~~~~~~~~

row saturation_recovery is missed at fast_hot, -12.5 mV on the low comparator's pair device xlow.xm4 as vc climbs back through VL, and met at slow_cold (+4.0 mV). While vc dips below VL for the loop delay, the pair tips fully and the stage node rides up to the edge of xm4's triode region, and it is still there when vc returns. Four attempts moved it but none made it pass: a 6/3 µm pair (-3.1 mV at slow_cold against -2.1 mV, on the circuit of 4e6ee30), a 4/4 µm mirror (-3.6 mV, same circuit), and mirrors of 3/4 µm (on step 3) and 1.5/6 µm (on step 4), -9.6 and -16.2 mV at fast_hot, against -10.4 mV with the former 1.5/4 µm mirror and -12.5 mV with the 1/4 µm one kept. The stage rises to xm4's triode edge wherever the tail sits, because that edge is what bounds its swing. A clamp would have to hold the stage between the gain stage's trip point, near the stage's balanced level, and the tail less vdss, a window of about 0.1 V at fast_hot (0.58 to 0.67 V for the low comparator in DC block runs on the circuit of 4e6ee30), too narrow for a clamp set by a threshold voltage. The row stays printed and listed in signoff/pending.

Comparator delay and the trim error
-----------------------------------

The osc bench prints the delay at each corner's own supply and temperature: 211 ns at slow_cold (-25 °C), 149 ns at tt (27 °C) and 93 ns at fast_hot (105 °C), where 4·t_d is 5.85 %, 6.00 % and 5.79 % of the period (signoff sim of the osc bench at the three corners outside CI, extracted core; row comparator_delay_share in the CI run named in the README). Before VL moved to 0.6 VH and the comparator mirrors narrowed to 1/4 µm the shares were 5.77, 6.00 and 6.00 %. A share that stays fixed is a scale factor, which the two-point trim removes; only its change with temperature within one corner leaves an error. With the first-order law of a weak-inversion pair on a ramp whose slope follows the PTAT current, t_d falls as T^-1/2 while the period falls as 1/T, so the share grows as T^1/2, which after the trim at 0 and 100 °C leaves a bow of about 0.28 °C, largest at -25 °C (a calculation, not a run). The reference's coefficient is chosen on the whole circuit to flatten the whole bow of the period, the delay's share included.

The change of the discharge stack and the mirrors moved the trimmed bow. With the reference as it was (R2 and R3 of 5840 µm, -45 ppm/K fitted at tt) the worst trimmed error came to 0.147, 0.131 and 0.267 °C at tt, slow_cold and fast_hot, against 0.092, 0.211 and 0.131 °C before. A change of the coefficient adds a term proportional to T·(T - 100 °C) to every residual after the trim. Two runs with R2 and R3 shortened by 90 and 140 µm gave that term at 2.39e-5 and 3.67e-5 per K² at all three corners alike, the wrong way (0.198, 0.089 and 0.326 °C at 90 µm). From those slopes the worst of the three corners is least with R2 and R3 95 µm longer, and at 5935 µm the trim benches gave 0.098, 0.206 and 0.208 °C, with VH - VL fitted at -21.4 ppm/K at tt (signoff sim of the trim bench at the three corners and of the model bench at tt outside CI, extracted core). The R3 string's unit went from 226.27 to 228.46 µm with it, which holds VH at 0.5986 V at tt. What is left is a cubic part of the bow that differs between slow_cold and fast_hot, which no single coefficient removes.

Core
----

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - PTAT mirror at the edge of saturation (-6 mV)
     - PCASC was too high.
     - A composite 0.3/20 µm PCASC diode gives at least 0.10 V of margin.
   * - PTAT loop phase margin only 27 to 36°
     - The amplifier's bias copy on PBIAS formed a positive inner loop through the amplifier's output sink.
     - The output PMOS (xm6) moved near weak inversion (16/4 µm), giving 57 to 61°.
   * - Second DC state of the PTAT generator with top1 near 1.7 V and PBIAS near 0.2 V
     - A start-up surge put the amplifier inputs above their range.
     - A runaway clamp from VDD to PBIAS, gated by top1.
   * - PTAT start-up stuck in a dead state
     - The PCASC generator depended on the amplifier, whose output was set by leakage while it had no bias.
     - The kick mirror injects current into both top1 and the amplifier bias, so the amplifier starts with its inputs in the right order.
   * - Relaxation cycling or no start at slow_cold
     - The start-up released too early, so the amplifier lost its bias as the current fell.
     - A weaker release device (0.6/5 µm), which also cut the 105 °C leakage from 315 pA to 44 pA.
   * - Start-up gated from a supply rail would break the 3.3 V gate-oxide limit at 3.6 V
     - A PMOS gate at VSS sees the whole supply.
     - The pull-up stack is gated from top1, in eight 10 µm devices.
   * - ICHG and ITAIL rise 0.32 %/V from 1.62 to 3.6 V
     - Impact ionisation in the NMOS cascode once it holds more than about 2.3 V.
     - The charge current enters the period through both half-periods with opposite signs when the sink is twice the source, so its first-order effect cancels. A triple stack did not fit at 1.62 V cold. On the extracted core of the drawn layout the rise is 0.058 to 0.085 %/V (the core settled under its loads at 1.62 and 3.6 V, at slow_cold, fast_hot and tt at -25 and 105 °C, outside CI, with the netlists of the CI run named in the README), and the sink reference falls 0.005 to 0.022 %/V. Which change of the core brought it down was not isolated by a run.
   * - The reference's first operating point was wrong (VH 0.660 V, 7.7 µA)
     - ngspice's transient fallback reported a state that was not settled.
     - Benches start from power-up, and every deck refuses a VH outside 0.5 to 0.7 V.
   * - A reference start-up that pulled top8 down locked at VH = 0.115 V
     - Both amplifier inputs fell below the NMOS pair's common-mode range.
     - The start-up injects into top1 instead.
   * - Weak start-up injection at slow_cold
     - 0.15 µA lifted top1 only to 0.44 V from the degenerate state, and the amplifier's first stage froze at picoamperes.
     - Stronger injection and a wide cascode on the injector, because PBIAS is near 0.7 V at 1.62 V.
   * - Reference start-up surge with the real PTAT generator at fast_hot (8 µA into top1, VH overshoot to 0.73 V)
     - PBIAS swings during the PTAT start, and a mirrored injector followed it.
     - A switched PTAT copy with a 150 kΩ limiter, bringing the top1 peak to 1.25 V.
   * - Phase margin of the PTAT loop 47° at tt and 44° at fast_hot on the extracted core, against 59° and 57° on the schematic
     - The routing of the drawn core adds capacitance on the amplifier's output (PBIAS runs to every mirror row) and on its inputs, which lowers the second pole.
     - Miller capacitor of the ota from 35 by 35 µm to 43 by 43 µm. pm_ptat is 55.1° and pm_ref 82.9° at fast_hot on the extracted core (signoff sim of loop_ptat and loop_ref at fast_hot). fast_hot needs a tone transient, because the ac operating point there falls back to the pseudo-transient, whose small-signal result was 25 % low in gain on the schematic.
   * - The ncasc generator's PBIAS copy (core xm5) 23 mV out of saturation at slow_cold
     - Its cascode xm6 was 10 µm long, so its source sat high.
     - xm6 shortened to 1 µm like the other cascodes, which leaves xm5 in saturation (headroom bench at slow_cold, extracted core).
   * - Femtoampere nodes in the reference start-up stopped the operating point converging
     - The off-state nodes kick and pull had no path but leakage.
     - Keeper devices on both.

Model
-----

model/azotick.va integrates phase at f = 1/(2·ΔV/S + 4·t_d). The model bench fits its three terms to the last whole capacitor cycle of a settled transistor run at each of the nine temperatures of the agreement row: ΔV is the mean of VH - VL over the cycle, S is 2·ΔV over the time that both ramps spend between the thresholds (their crossings with the thresholds as they move), and t_d is a quarter of the rest of the settled period, so that the model's period equals the transistors' at every fitted point. Each term is a cubic in temperature about 27 °C. The supply terms are quadratics in VDD about the corner's own supply, fitted at 0 and 80 °C to runs at 1.62, 2.5 and 3.6 V, whose coefficients move linearly with temperature between and beyond the two.

Supply terms
~~~~~~~~~~~~

``make sweep`` on fa2fbe2 showed the old model's linear supply terms, fitted at 27 °C to block runs at 1.62 and 3.6 V, raising its frequency by 155 to 199 ppm from 1.8 to 3.6 V at every temperature, where the transistors' rose by 103, 141 and 314 ppm at -25, 27 and 105 °C (CI supply bench at tt). Runs outside CI on the extracted core at tt (the model's terms of seven temperatures from -25 to 105 °C at 1.62, 1.8, 2.5, 3.3 and 3.6 V, each from a first run of three whole periods) found where the old model missed:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change from 1.8 to 3.6 V, at tt
     - -25 °C
     - 27 °C
     - 105 °C
   * - ΔV in the running oscillator
     - -39 ppm
     - -204 ppm
     - -599 ppm
   * - S, 2·ΔV over the time between the thresholds
     - -99 ppm
     - -219 ppm
     - -429 ppm
   * - t_d, a quarter of the rest of the period
     - -2,648 ppm
     - -2,449 ppm
     - -2,365 ppm
   * - comparator delay, mean of both
     - -2,601 ppm
     - -2,451 ppm
     - -2,446 ppm
   * - frequency, from 1.62 V
     - +151 ppm
     - +185 ppm
     - +355 ppm

- ΔV is not the cause. Its mean over a cycle of the running oscillator agrees with the core's operating point within 0.3 µV at every point, so the kickback on the thresholds changes nothing at this level.
- The loop delay's supply term hardly changes with temperature, and it alone would raise the frequency by about 170 ppm at every temperature.
- ΔV and S both fall at high VDD, ΔV faster, and both more at high temperature, so their ratio shortens the ramps by 170 ppm at 105 °C and lengthens them by 59 ppm at -25 °C, and ΔV's fall between 2.5 and 3.6 V is 2.6 times steeper at 105 °C than at 27 °C. The core's operating points put part of it in the two error amplifiers: from 2.5 to 3.6 V the offset between top8 and top1 moves by 15, 26 and 51 µV at -25, 27 and 105 °C in the PTAT generator and by 15, 29 and 67 µV in the reference. The start-up devices that face top1 and nbias leak 7 to 20 pA and change by 1 to 4 pA over that range (ammeters in series with them in a settle deck), too little to matter.
- The old model's t_d was the comparators' delay, while the period holds the whole loop delay, comparator, latch and switch, with the ramp's overshoot and return: 4·t_d was 595 ns against 689 ns of the period at 27 °C, which is why the old model ran 0.83 to 1.12 % fast. Its S was fitted over the middle half of each ramp, which scattered its supply term by about 30 ppm from one temperature to the next; timed by threshold crossings S and t_d are smooth in both temperature and supply.

So the model takes ΔV from the running oscillator, S and t_d from threshold crossings, and gives each term a quadratic in VDD whose two coefficients move linearly with temperature, fitted at 0 and 80 °C. A single fit temperature cannot give the growth with temperature: fitted at 27 °C alone, a quadratic predicted 163 and 181 ppm at -25 and 105 °C against the transistors' 151 and 355 ppm (the same runs, with the model's equation). Quadratics do not hold the bend between 3.3 and 3.6 V exactly, which leaves 12 to 16 ppm of shape error at the fitted temperatures, and the linear move is a chord of a convex curve, which undershoots at both ends of the range.

The row model_supply_change holds the model's change from 1.62 to 3.6 V against the transistors' at -25 and 105 °C, where no supply term is fitted, within 100 ppm. A model with no supply terms would miss by 153 and 353 ppm, and terms of the wrong sign by more, at both temperatures. ``signoff sim`` of the model bench at tt outside CI on the change gave +104 against +153 ppm at -25 °C and +304 against +353 ppm at 105 °C, 49 ppm at both, and a residual gap of 0.0245 °C (0.0354 °C with the old terms), the same figures as the CI run of 48ea52b and the model bench of ``make sweep`` on 5f05fa3, where slow_cold and fast_hot miss by 28 to 46 ppm; the model's untrimmed frequency now lies within 40 ppm of the transistors' at the nine temperatures.

The first run of the change fitted the 0 °C supply terms to runs of two whole periods, guessed from the run at the corner's supply, and predicted -31 ppm at -25 °C, of the wrong sign; the row caught it. In those runs the last capacitor cycle lay 97 ppm from the settled period, because VH still drifted as the thresholds' filters lost the charge of the start, which moves the crossings of a cycle but not the period. The runs whose terms are fitted now take three whole periods, and a cycle more than 50 ppm from its period fails the bench (settled three-period runs lie 0 to 15 ppm apart at tt).

The datasheet's supply plot referred every change to 1.8 V, which the supply bench in CI no longer runs at -25 and 105 °C at slow_cold and fast_hot, so the plot had stayed on an older circuit. tools/plots.py now refers the changes to 1.62 V, which every sweep of every corner holds.

The row model_dv_tc holds the fitted coefficient of VH - VL at tt between -145 and 55 ppm/K, about -21 ppm/K since VL moved to 0.6 VH (-45 ppm/K before). The first circuit's trimmed bow moved by about 0.0026 °C per ppm/K of the reference (0.96 °C at -390 ppm/K, 0.09 °C at -47 ppm/K), so the window keeps that part of the error within about 0.32 °C of its tuned value. The planted fault tests/faults/short_ctat_resistors.patch shortens R2 and R3 by 1000 µm in the schematic and the layout script (now from 5935 to 4935 µm). In the fault run of the CI run of fa2fbe2 the model bench fitted -292.7 ppm/K with ΔV at 267.3 mV at 27 °C (VH near 0.668 V, inside its window), so model_dv_tc failed and the fault was caught. The same run's transistors at tt gave a trimmed error of 0.742 °C at -25 °C and -0.701 °C at 60 °C, inside the 2 °C of trim_error, so no transistor row would have caught the slip, and the model agreed with them within 0.048 °C. On 109ed39, with the lengths at 5840 and 4840 µm, the same fault gave -320.4 ppm/K. A patch carries lines of the files around its change, and those of this one held the R3 string's lines of layout/core.py, so the new tap left it unable to apply (git apply --check, before the CI run of 2609492). It was made again from the changed files, and again when the string's unit count came to be read from its order.

Period jitter
-------------

ngspice's devices are silent in transient, so the jitter is an estimate from .noise at tt on the extracted core (benches/noise_comparator.sp and benches/noise_reference.sp, runs outside CI, converted by azotick/noise.py). Each comparator has 179 µV rms of input noise from 1 kHz to 3.3 MHz at 27 °C, the window VH - VL 239 µV over that band and 81 µV from 0.1 Hz to 1 kHz, and the charge current 1060 ppm from 1 kHz to 50 kHz and 420 ppm from 0.1 Hz to 1 kHz. rppd makes noise in .noise: one 862 kΩ segment gave 119.5 nV/√Hz, which is √(4kTR). A threshold error moves the capacitor's turning point and so lengthens both ramps of its cycle, which doubles the rule of one v_n/S a crossing. With flicker held flat below 10 kHz the period jitter is 14.8 ns rms at 27 °C (16.7 ns at -25 °C, 12.7 ns at 105 °C), so 24 periods would resolve 0.1 °C (3.07 ns of period). With the full spectra from 0.1 Hz the flicker of the window and of the charge current does not average out, and the reading error at 27 °C is 0.16 °C over 100 periods, 0.13 °C over 1,000 and 0.098 °C over 20,000. The plan expected 3 to 7 ns and tens of periods. The datasheet gives the estimate with its assumptions.

Frequency spread by block
-------------------------

The kit's mismatch draws can be switched off device by device with the instance parameter mm_ok = 0, which left MOS and npn13G2 at their nominal figures in single-device runs with two seeds. With mismatch in one block at a time (12 samples a block, whole circuit at tt, 27 °C on the extracted core of 46a2ee4, outside CI, about 21 % sampling error on each figure) the untrimmed spread was 1.88 % from ptat, 1.96 % from vref, 0.80 % from the bias bank, 1.21 % from the comparators and 0.86 % from the rest of relaxosc. The record of 200 samples of that circuit gave 3.79 %, against the plan's budget of 3.2 %.

The core's share was then split further with its operating point alone. The core is settled under its loads as in the whole-circuit runs, and the frequency is taken as proportional to 1/(ΔV·(1/(3·I_CHG) + 1/(6·I_DIS − 3·I_CHG))), which holds the oscillator's mirror ratios at their nominal values. The runs were made outside CI on the schematic at tt, 27 °C, with 100 seeds for each group (about 7 % sampling error).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Mismatch in
     - First circuit
     - 4× area on every mirror and amplifier MOS
     - Attempt 3
   * - whole core
     - 3.38 %
     - 2.72 %
     - 2.85 %
   * - ptat npn13G2 array (4:32)
     - 1.88 %
     - 
     - 
   * - vref npn13G2 array (2:16)
     - 1.85 %
     - 
     - 
   * - ptat amplifier
     - 1.39 %
     - 0.69 %
     - 
   * - ptat mirror and resistors
     - 0.92 %
     - 0.46 %
     - 0.46 %
   * - vref amplifier
     - 0.94 %
     - 0.46 %
     - 
   * - vref mirror, bias and start-up
     - 1.34 %
     - 0.66 %
     - 
   * - vref resistors
     - 0.09 %
     - 
     - 
   * - bias bank
     - 1.11 %
     - 0.55 %
     - 0.58 %

The two npn13G2 arrays hold the largest shares, because the kit draws the area of every npn13G2 instance with a 10 % sigma whatever its size, so only more units lower them. The 50 dummy units of the drawn arrays already cost 17 % of a whole-circuit run (CI cost row above), and twice the active units would add about as much again, where CI had 7 CPU-minutes left of its 150 (143.2 in the run of c0577d3). The amplifiers' shares come mostly from their PMOS mirror loads, whose offset outweighs the weak-inversion pairs', and the bias bank's from its PMOS copies of the PTAT unit rather than from its NMOS sinks (4× area on the sinks alone left 1.09 %).

Three attempts were made on the other blocks, each measured outside CI:

1. Comparators, schematic, whole circuit at tt, 27 °C with mismatch in the comparators only (30 seeds each). The first circuit gives 1.12 %. A 3/8 µm mirror (4× area) gives 0.73 %, but the mean delay share rises from 5.74 % to 7.49 %, above the 7 % of comparator_delay_share. A 3/8 µm mirror with a 16/3 µm pair gives 0.49 % at 8.58 %, and a 1.5/16 µm mirror 0.66 % at 7.96 %. A 1.5/8 µm mirror gives 0.75 % with delay shares of 6.58, 6.29 and 6.33 % at tt, slow_cold and fast_hot, but its higher gate voltage lifts the stage node, and the saturation row at slow_cold fell from -2.1 to -24.5 mV on xlow.xm4. None was kept, so the comparators stay at about 1.2 %, against their 0.7 % budget.
2. Core, every mirror and amplifier MOS at 4× area and the same W/L (the table's middle column). The spread falls to 2.72 %, but pm_ptat drops from 57.2° to 36.7° at tt, below its 45°, because of the input capacitance of a 20/20 µm amplifier pair on the high-impedance top1 and top8 nodes. With the pair back at 10/10 µm the margin is 55.4°.
3. Core and oscillator: amplifier loads 4/20 µm, ptat mirror 6/20 µm, vref mirror 8/15 µm and the bias bank's PMOS copies 3/20 µm, with their bias copies scaled alike, the amplifier pairs and the bank's NMOS sinks at their sizes (the table's last column), and the oscillator's sink units at 10/40 µm. With mismatch in relaxosc only (whole circuit, 12 to 14 seeds a variant) the larger sink gave 0.44 % where the first circuit gives 0.92 %, while 4× area on the charge source changed nothing (0.93 %). On the extracted core pm_ptat was 54.5°, 56.6° and 52.3° at tt, slow_cold and fast_hot, the start-up at slow_cold took 104 µs (84 µs before), and the record of 200 samples (make record-spread on 8b94ff2, outside CI) gave 3.40 % with a 95 % upper bound of 3.71 %, still above 3.2 %. The attempt was not kept, because its CI run (.ci/run on a clean clone of 8d060e1) failed: oxide_power_up reached 3.333 V on the reference amplifier's output NMOS at fast_hot (3.230 V before, limit 3.3 V), as the larger gate banks delay the bias of that amplifier while its output sits at VDD; the start-up fault left the core with no start at all within 400 µs, so the start-up bench gave no figure and the fault counted as not caught; and CI took 170 CPU-minutes against 150. The sink's 2,800 µm² gate bank also slowed the settling of every whole-circuit run: with the settle decks still loading IDIS with a 5/20 µm replica, the supply bench at tt, 105 °C, 1.8 V gave no figure, and with the replica mended a run at slow_cold, 105 °C, 3.3 V needed a sixth rising edge. Its trimmed-error record, outside CI on the same circuit, held 90 samples made in 51 minutes on 8 cores (worst 0.713 °C).

The circuit therefore keeps its first sizes. The plan's spread budget of 3.2 % is a design target and not a limit of the specification, which asks for at most 5 % and is met. On the circuit as it stands (VL at 0.6 VH, commit cdd9fc9) the record of 200 samples gives 3.98 % with a one-sided 95 % upper bound of 4.35 % (records/spread.txt, ``make record-spread RECORD_JOBS=8``), against 3.79 % and 4.13 % on the first circuit, and thirty samples in CI gave 3.15 % (CI run of fa2fbe2). The target is not met and is not carried as an open item. What holds the spread is the two npn13G2 arrays (about 1.9 % each), which need more units and so more CI time than the budget leaves, the comparators (about 1.2 %), whose larger devices cost the delay-share row or the saturation row, and the matched MOS of the core's amplifiers, mirrors and bias bank, whose larger gate banks cost the power-up oxide row and the start-up (the shares are those of the first circuit in the table above).

In the same 200-sample record the comparator delay takes 1.8 to 10.6 % of the period (4·t_d) in the 198 samples that gave delays, against 5.998 % without mismatch, and 55 samples lie above the 7 % budget that comparator_delay_share holds at the corners. A share that does not change with temperature is removed by the trim, and trim_error_mismatch judges what is left on ten samples. The trimmed record of 80 samples on the fifteen temperatures (records/trim.txt, ``make record-trim TRIM_SAMPLES=80 RECORD_JOBS=8`` on cdd9fc9, 66 minutes of 8 cores) has no sample above 1 °C: its worst is -0.553 °C (sample 2, at -25 °C, the sample that CI's row also finds worst) and the mean of the samples' worst magnitudes 0.205 °C.

Power
-----

The first circuit drew 8.103 µW at tt, 1.8 V, 27 °C (CI runs of 46a2ee4 and c0577d3), above the 8 µW stretch row. Of the 4.5 µA drawn from VDD, the sink's 0.6 µA flowed through the dummy leg for the whole charge half of each period, 0.3 µA on average, although nothing on VDD needs it there. The dummy load now hangs from VDDD, so that half of the sink current costs 1.2 V instead of 1.8 V. The power bench gives 7.918 µW (signoff sim at tt outside CI, extracted core), with the frequency at 27 °C moved from 100.640 to 100.634 kHz and vddd_shift at slow_cold from 0.243 to 0.229 °C. With VDDD absent the steering switches are open, so the dummy leg draws nothing. The reference-ready hold draws 15 nA from VDDD (18 nW) and was left as it is.

The change cost part of the supply margin. The frequency used to fall slightly with VDD and now rises slightly, and the steepest neighbour slope of the supply bench went from 0.085, 0.074 and 0.080 °C/V to 0.120, 0.107 and 0.138 °C/V at tt, slow_cold and fast_hot (CI runs of c0577d3 and bc00a76), each at 105 °C between 3.3 and 3.6 V, against the specification's 1 °C/V. A likely cause is that the dummy node, and with it the sink's cascode, used to follow VDD through the charge half of each period, which offset part of the circuit's other supply dependence, but this was not isolated. vddd_shift fell to 0.157, 0.229 and 0.091 °C.

Run history
-----------

The README gives the figures of the runs it names. The earlier runs, and what changed between them, are kept here.

The circuit change of fa2fbe2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of fa2fbe2 (2026-12-26, green, the sensor in SIGNOFF OPEN with saturation_recovery on pending, the core in SIGNOFF PASS) was the first on the circuit with VL at 0.6 VH. Against the CI run of 0ff4985 the circuit had changed so that the discharge stack keeps its saturation at fast_hot (section Saturation). VL is tapped at 0.6 VH by a new tap of the R3 string in the schematic and the layout script, the capacitor grew from 4.7 to 5.9 pF to hold the period, the sink legs from 5/20 to 10/20 µm, the ncasc diode from 0.3/20 to 0.46/20 µm with 0.2 pF on ncasc, the comparator mirrors narrowed from 1.5/4 to 1/4 µm, the hold's release copy went from 0.6 to 0.45 of a sink leg, and R2 and R3 from 5840 to 5935 µm, which retuned the reference's coefficient (model_dv_tc -21.35 ppm/K against -45.25). The headroom bench judges each device where it works and feeds two new rows. The figures moved as follows, with the run before in brackets:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - tt
     - slow_cold
     - fast_hot
   * - trim_error (°C)
     - 0.0979 (0.0920)
     - 0.2064 (0.2107)
     - 0.2076 (0.1309)
   * - trim_error_mismatch (°C)
     - 0.1009 to 0.5529 (0.0978 to 0.4174)
     - 
     - 
   * - freq_27c (kHz)
     - 100.8 (100.6)
     - 82.76 (82.69)
     - 124.8 (124.5)
   * - freq_spread
     - 0.03148 (0.04019)
     - 
     - 
   * - supply_sensitivity (°C/V)
     - 0.0885 (0.0809)
     - 0.0901 (0.0869)
     - 0.0806 (0.0797)
   * - power (µW)
     - 7.904 (7.918)
     - 
     - 
   * - startup (µs)
     - 96.98 (85.8)
     - 87.56 (82.98)
     - 68.38 (68.63)
   * - startup_crossing (µs)
     - 
     - 
     - 66.7 (56.89)
   * - saturation (mV)
     - 
     - 57.22 (-2.13)
     - 
   * - saturation_slow_cold_3v6, saturation_fast_hot (mV)
     - 
     - 57.8 (-2.11)
     - 11.97 to 12.43 (-70.2 to -69.59)
   * - saturation_sources (mV), new
     - 
     - 40 to 40.32
     - 26.13 to 26.56
   * - saturation_recovery (mV), new
     - 
     - 3.97 to 4.04
     - -12.42 to -12.33
   * - oxide_power_up (V)
     - 
     - 3.024 (2.906)
     - 3.225 (3.23)
   * - comparator_delay_share (%)
     - 5.998 (5.996)
     - 5.856 (5.767)
     - 5.784 (6.003)
   * - vddd_shift (°C)
     - 0.1548 (0.1579)
     - 0.2236 (0.2299)
     - 0.08 (0.0914)
   * - model_agreement (°C)
     - 0.0354 (0.0292)
     - 
     - 

pm_ptat and pm_ref moved by at most 0.5°, oxide and oxide_vddd_off by less than 1 mV, and comparator_delay by less than 0.2 ns. The saturation row before judged every source and sink with the amplifiers, so its figure before is that of another set of devices. The fixed-seed mismatch samples draw new values for the devices whose sizes changed, so freq_spread and trim_error_mismatch come from other samples of the same kind. In mismatch sample 1 of the osc bench the low comparator trips before the ramp reaches VL, so that run gives its frequency and no delay figures (section Oscillator and comparators).

In the CI run of fa2fbe2 five trim runs of mismatch samples, at -25 to -10 °C, fell back after their time step collapsed, and each settled under the 20 ns step limit. No guessed run fell short and had to be made again at full length.

The first release run
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/azotick.toml --release`` was run on a clean clone of 109ed39 (2026-12-25, 44.5 minutes while other runs shared the machine). It ended in SIGNOFF FAIL, as a release must while rows are open: spec passed 23 of 27 items, with the three saturation rows unmet and the pending row of model_agreement, which the run met (0.0353 °C), still listed. Lock and faults passed (2 of 2: startup_crossing caught the start-up fault, and model_dv_tc caught the reference fault at -320.4 ppm/K). The later commits remove that pending row. A release needs the saturation rows met or carried as out of reach with their records. The release run was not repeated after the power change of 2026-12-26 or the saturation change named under Results. Since that change the three saturation rows are met, and a release would stop at the new row saturation_recovery, missed at fast_hot, and at the open items of signoff/pending.

CI runs and reference runs
~~~~~~~~~~~~~~~~~~~~~~~~~~

CI's CPU time over that of the reference run (``make reference``, the osc run at tt of commit 7f8134f rerun alone), each taken on this machine on the day of the run. The limit is 280.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Measurement
     - Value
     - Source
   * - reference run, before the CI run of fa2fbe2
     - 27.54 s of CPU, the median of 27.03, 27.54 and 28.03 s
     - ``python3 tools/reference.py`` (the command of ``make reference``) on this machine, alone, 2026-12-26
   * - CI, .ci/run on a clean clone of fa2fbe2
     - 127.6 CPU-minutes (126.9 user, 0.7 system), 7,655 s, in 20.6 minutes (1,236 s)
     - .ci/run's clock and ``times``
   * - reference run, after the CI run of fa2fbe2
     - 28.63 s, the median of 30.79, 28.63 and 27.86 s
     - the same
   * - ratio of the CI run of fa2fbe2
     - 278 against the reference before the run, 267 against the one after
     - CI's CPU time over the reference's
   * - CI, .ci/run on a clean clone of ba5d5bb, the model bench on the project's own mean and least-squares code
     - 131.2 CPU-minutes (130.4 user, 0.8 system), 7,872 s, in 23.6 minutes (1,416 s); green, spec/values.csv equal to that of 48ea52b
     - the same
   * - reference runs around that CI run
     - 27.99 s before it (27.99, 27.56 and 29.26 s) and 26.70 s after it (26.70, 27.52 and 26.68 s); ratios 281 and 295
     - the same
   * - CI, .ci/run on a clean clone of fa3b3a1, documents and pending only after 48ea52b
     - 131.4 CPU-minutes (130.7 user, 0.8 system), 7,886 s, in 24.4 minutes (1,461 s); green, spec/values.csv equal to that of 48ea52b
     - the same
   * - reference runs around that CI run
     - 27.94 s before it (27.97, 27.94 and 27.20 s) and 29.00 s after it (29.76, 29.00 and 26.69 s); ratios 282 and 272
     - the same
   * - CI, .ci/run on a clean clone of 48ea52b, with the model's supply terms and the row model_supply_change (the model bench from eleven to nineteen whole-circuit runs); the README's run
     - 134.4 CPU-minutes (133.6 user, 0.8 system), 8,064 s, in 24.7 minutes (1,482 s); spec/values.csv equal to that of fa2fbe2 but for the model rows
     - the same
   * - reference runs around that CI run
     - 28.99 s before it (30.65, 27.97 and 28.99 s) and 26.11 s after it (25.84, 26.11 and 27.59 s); ratios 278 and 309
     - the same
   * - CI, .ci/run on a clean clone of 47b4100, whose changes after fa2fbe2 leave the GDS and the simulated netlists as they were
     - 136.1 CPU-minutes (135.3 user, 0.8 system), 8,166 s, in 22.0 minutes (1,317 s); the same verdicts, and spec/values.csv equal to that of fa2fbe2
     - the same
   * - reference runs around that CI run
     - 28.33 s before it (36.78, 27.87 and 28.33 s) and 28.70 s after it (28.09, 29.40 and 28.70 s); ratios 288 and 285
     - the same
   * - CI, .ci/run on a clean clone of b14d232, whose changes after fa2fbe2 are in documents, model sweeps and pending only
     - 133.7 CPU-minutes (132.9 user, 0.8 system), 8,022 s, in 21.9 minutes (1,316 s); the same verdicts and figures
     - the same
   * - reference runs around that CI run
     - 31.61 s before it (31.61, 32.68 and 30.54 s) and 30.43 s after it (30.43, 33.49 and 28.65 s); ratios 254 and 264
     - the same
   * - CI, .ci/run on a clean clone of 2609492, the same circuit, whose osc bench failed on one mismatch sample
     - 125.2 CPU-minutes (124.5 user, 0.7 system), 7,512 s, in 20.8 minutes (1,248 s)
     - the same
   * - reference run, before that CI run
     - 27.33 s, the median of 27.33, 28.91 and 26.49 s; ratio 275, and 273 against the reference after it (27.54 s)
     - the same
   * - reference run, before the CI run of 0ff4985
     - 28.34 s of CPU, the median of 30.22, 28.34 and 28.06 s
     - ``python3 tools/reference.py`` (the command of ``make reference``) on this machine, alone, 2026-12-26
   * - reference run, after the CI run of 0ff4985
     - 27.54 s, the median of 27.54, 27.14 and 28.07 s
     - the same
   * - CI, .ci/run on a clean clone of 0ff4985, the circuit before VL moved
     - 129.3 CPU-minutes (128.6 user, 0.7 system), 7,758 s, in 21.2 minutes (1,274 s)
     - the same
   * - ratio of that run
     - 274 against the reference before it, 282 against the one after
     - CI's CPU time over the reference's
   * - CI, .ci/run on a clean clone of 6009b74, whose changes after 0ff4985 are in documents only
     - 129.8 CPU-minutes (129.0 user, 0.7 system), 7,785 s, in 21.5 minutes (1,288 s); the same verdicts and figures
     - the same
   * - reference run, after that CI run
     - 28.44 s, the median of 28.44, 29.32 and 27.65 s; ratio 274
     - the same
   * - CI, .ci/run on a clean clone of a4b2dd7, whose one code change after 0ff4985 simulates nothing differently
     - 140.5 CPU-minutes (139.8 user, 0.8 system), 8,432 s, in 22.5 minutes (1,348 s); the same verdicts and figures
     - the same
   * - reference run, after that CI run
     - 26.60 s, the median of 25.43, 26.60 and 32.94 s; ratio 317
     - the same
