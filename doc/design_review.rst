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
     - 0.5 µA tails, trip point set on VDDD, 4 t_d at most 7 % of the period, C of about 4.7 pF, the delay counted in the trim budget.
     - Rows supply_sensitivity and comparator_delay. The model's delay fit is not built yet.
   * - S3
     - A latch, switch drivers and a buffer on VDD = 3.6 V put 3.6 V on gates, above the 3.3 V that the hv MOS allow.
     - Everything that switches runs on VDDD (1.08 to 1.32 V).
     - Row oxide of the project: the largest gate-source, gate-drain or gate-bulk voltage of any MOS at fast_hot in steady state, at most 3.3 V. It is missed at 3.36 V on a PTAT start-up device, and power-up reaches 3.53 V on the PTAT cascodes. Both are open.
   * - S4
     - Below about 0.25 µA both reference diodes are off, R2a and R2b carry all the current and the amplifier sees no input. An operating point can settle with VH near 0.33 V, which runs without offset do not show.
     - The reference start-up is held on until VH passes 0.5 V. Every deck refuses a run whose VH lies outside 0.5 to 0.7 V.
     - Row startup at every corner, row trim_error_mismatch (10 seeds, each from its own power-up) with the VH window. The supply bench of fast_hot found the reference not starting at ff, 1.62 V, -25 °C, which is open. The planted start-up fault is not built yet.
   * - S5
     - The comparator pair's source sits at VH + 0.78 V = 1.40 V at slow_cold, leaving 0.22 V under 1.62 V, while a cascoded tail needs 0.4 V.
     - A single long-L PMOS tail.
     - Row saturation at slow_cold over the amplifier, comparator input-stage, source and sink transistors.
   * - S6
     - About 280 transient runs of 2.5 periods at 30 s a period take 370 CPU-minutes against the 30-minute aim.
     - In the plan, transients start from an operating point with .ic on the capacitor and the latch (without uic). In the circuit that operating point does not converge, so each whole-circuit run starts from a 10 µs supply ramp and measures after 110 µs (about 15 periods at tt). One period costs at most 15 s of one core, and the measured cost is written in the README.
     - CI duration and the CPU time of one period, both recorded in the README. The operating-point start is on the pending list.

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
     - R2 and R1 recomputed with the kit's Vbe, tuning started near -400 ppm/K. On the whole circuit the residual at -390 ppm/K was 0.96 °C, and the flat point came out near -50 ppm/K, so R2 was lengthened to give -47 ppm/K (0.08 °C at tt).
     - Row trim_error at every corner. The model bench's reference run is not built yet.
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
