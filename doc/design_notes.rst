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
     - The ptat and vref loops each have a low-current state, and their nodes carry nanoamperes through megaohms. Gmin and source stepping fail at every corner, and ngspice's transient fallback then stalls or returns the low-current state (VH near 0 V). Nodesets taken from a settled run helped the core alone at tt only.
     - Not fixed in the circuit. Every whole-circuit bench starts from a 10 µs ramp of both supplies and measures after 110 µs. The core settles within 70 µs at slow_cold, but at tt with 1.62 V and -25 °C the PTAT generator needs 80 µs and VH reaches 0.599 V only near 110 µs. A run costs about a minute of one core at tt instead of one period. The loop benches settle the core from power-up first and give its final node voltages to the operating point as nodesets.
   * - Trimmed residual of 0.96 °C at tt with VH at -390 ppm/K, a bow with +0.96 °C at -25 °C and -0.89 °C at 50 °C
     - The starting coefficient over-corrected. With R·ΔV rising by the rppd's 170 ppm/K, the comparator delay shrinking with temperature and the curvature of Vbe, the flat point of this circuit lies near -50 ppm/K, not -400 ppm/K.
     - R2a and R2b lengthened from 4629 to 5840 µm (VH at -47 ppm/K in a core run from -25 to 105 °C) and the R3 string from 2 x 1475 to 2 x 1697 µm to hold VH at 0.598 V. The worst residual at tt is 0.08 °C (trim bench, schematic).
   * - No oscillation by 110 µs at ff, 1.62 V, -25 °C (supply bench of fast_hot): VH is 0.4 mV at 110 µs
     - The PTAT generator's start-up is too weak at that crossing. In a core run outside signoff (ff, 1.62 V, -25 °C, core loaded by the oscillator's input devices) top1 stays near 0.59 V while base8 creeps up, and VH reaches 0.595 V only near 190 µs.
     - Open, on the pending list under supply_sensitivity. A stronger start-up injection at low supply is needed. The other supply runs start, and the row's figure is 0.070 °C/V at tt and 0.028 °C/V at slow_cold.
   * - 3.36 V from gate to drain on the PTAT start-up device xm10 at fast_hot in steady state, above the 3.3 V limit
     - Its drain (kick) rests near VDD once the start-up is off, while its gate sits near 0.24 V.
     - Open, on the pending list under oxide. A cascode on PBIAS, as in the reference's start-up, is the intended fix.
   * - The loop benches' ac operating point does not converge at fast_hot, even from the settled node voltages
     - The same convergence failure as the whole circuit's operating point, here at 3.6 V and 105 °C.
     - Open, on the pending list under pm_ptat and pm_ref. Block runs outside signoff with stand-in loads gave 57.3° for ptat and 82° for vref (with an earlier form of its start-up) at fast_hot.
   * - The trim bench refused runs at 50 °C at slow_cold and fast_hot as still settling, although VH had settled
     - VH carries about 2 mV peak to peak of comparator kickback, and the drift check compared two instantaneous samples of it.
     - The osc deck compares the means of VH over the first and the last 10 µs of the measurement window.
   * - A mismatch run at 105 °C counted as failed on a harmless solver warning
     - The measurement code treated ngspice's "singular matrix" warning during gmin stepping as a failure.
     - Only errors, collapsed steps and aborted runs fail a run, and a pytest case holds each kind of line.
   * - The power-up transient stalled with "timestep too small" near 30 µs
     - While the reference was still below 50 mV the comparators toggled the latch every few nanoseconds, because VH - VL was only tens of millivolts.
     - A reference-ready hold in the oscillator: an NMOS on VH against a 12 nA PTAT pull-up holds reset low until VH passes about 0.35 V (0.49 V slow_cold, 0.12 V fast_hot). The oscillator then starts once, cleanly.
   * - With the default tolerances the run stalled at comparator edges, and the period differed by 1.4 % between option sets
     - The default charge tolerance (10 fC) is coarse against the capacitor's charge per nanosecond (0.3 fC), so the edges were integrated loosely.
     - abstol = 1e-13 and chgtol = 1e-16 in every whole-circuit deck. At tt the period then agrees within 0.02 % with abstol = 1e-14 and chgtol = 1e-17 and with reltol = 2e-5.
   * - "Timestep too small" at a comparator edge, reported at the PTAT generator's first npn (tt, -25 °C, 73.6 µs), although no core node moved
     - A numerical stall of the step control at the switching edge. The same run passes with reltol = 5e-5, with a 20 ns step limit or with trapezoidal integration, and those three give the same frequency within 0.004 %. A smaller gmin (1e-13) also passes but moves the frequency by 1 %, so it is not used.
     - reltol = 5e-5 in every whole-circuit deck. The collapse still came back in about one run in ten of the mismatch samples at -25 to 0 °C, also with trapezoidal integration. A 20 ns step limit passed every such case, with frequencies within 0.005 % of the runs that passed otherwise, at about twice the cost. Every whole-circuit bench therefore runs through azotick.runs, which tries the deck as written, then with trapezoidal integration, then with the 20 ns limit, and keeps each attempt in its own folder (trap, step). The cause in the circuit is not found yet.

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
     - Open. The charge current enters the period through both half-periods with opposite signs when the sink is twice the source, so its first-order effect cancels. A triple stack did not fit at 1.62 V cold.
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
   * - Femtoampere nodes in the reference start-up stopped the operating point converging
     - The off-state nodes kick and pull had no path but leakage.
     - Keeper devices on both.
