Azotick die-temperature sensor
==============================

Azotick is an always-on die-temperature sensor for a power-management chip on IHP SG13G2. A PTAT current from an npn13G2 pair with an emitter area ratio of 8 charges and discharges a 5.9 pF cap_cmim capacitor between two thresholds, VH (0.60 V) and VL (0.36 V, 0.6 VH), which a sub-1 V Banba reference sets. Two comparators and a set-dominant latch turn the triangle on the capacitor into a square wave on OUT near 100 kHz at 27 °C. The frequency is close to proportional to absolute temperature. The counter of the sequencer, running on VDDD, turns it into a reading after a two-point trim at 0 and 100 °C that is linear in frequency.

The reference is given a small negative temperature coefficient (-21 ppm/K at tt, set by the ratio of R2 to R1). Because the frequency is proportional to T divided by VH - VL, that coefficient adds a quadratic term that cancels the bow of the period from the rppd resistors, the comparator delay and the curvature of Vbe. After the two-point trim the worst error at the specification's fifteen temperatures from -25 to 105 °C is 0.21 °C over the process corners and 0.55 °C over ten mismatch samples, against the specification's ±2 °C.

Block diagram
-------------

.. code-block:: text

     VDD 1.62 to 3.6 V                                          VDDD 1.08 to 1.32 V
       |                                                                |
   +---+----------------------- core (drawn) -----------------------+   |
   | ptat    npn13G2 4:32, R_ptat, R_E, cascoded PMOS mirror 2:1,   |   |
   |         ota, start-up, master bias PBIAS and PCASC             |   |
   | vref    Banba reference, npn13G2 2:16, R1, R2a, R2b, R_E2,     |   |
   |         R3 string, ota, start-up held until VH passes 0.5 V    |   |
   | bias bank of PTAT copies                                       |   |
   +--ICHG--IDIS--ITAILH/L--ILOADH/L----------VH--------VL----------+   |
        |    |      |         |               |         |               |
   +----+----+------+---------+--- relaxosc --+---------+---------------+---+
   | 5.9 pF cap_cmim, 0.30 uA source always on, 0.60 uA sink steered behind |
   | its cascodes, comparator input stages on VDD, gain stages, srlatch,    |
   | switch drivers and reference-ready hold on VDDD                        |
   +-----------------------------------+------------------------------------+
                                       Q
                                  outbuf (VDDD) ----> OUT

Every analog part (PTAT generator, reference, bias bank, comparator input stages, capacitor source and sink) runs from VDD. Every switching part (comparator gain stages, latch, switch drivers, output buffer) runs from VDDD, so OUT needs no level shifter and the switching delays do not move with VDD.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - Port
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - digital core supply of the switching parts and of the load on OUT
   * - VSS
     - ground
     - 0 V
     - common ground
   * - OUT
     - output
     - 0 to VDDD
     - square wave of about 50 % duty cycle, frequency close to proportional to absolute temperature, drives one sg13g2_stdcell input and 50 fF of routing

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Condition
     - Min
     - Max
     - Note
   * - VDD
     - 1.62 V
     - 3.6 V
     - fed through 10 Ω in every testbench
   * - VDDD
     - 1.08 V
     - 1.32 V
     - the reading depends on VDDD (see Caveats)
   * - die temperature
     - -25 °C
     - 105 °C
     -
   * - load on OUT
     -
     - one stdcell input and 50 fF
     - on VDDD
   * - supply order
     -
     -
     - either order. VDDD may stay off while VDD is up.

With VDD at 3.6 V and VDDD off, no MOS gate sees more than the kit's 3.3 V (runs at slow_cold and fast_hot). OUT gives no edge before VH has reached 0.5 V, with both supplies together at every corner and with VDDD 10 µs early, 10 µs late or 100 µs late at tt and slow_cold, so the first edge a counter sees belongs to a real period.

Verification corners
--------------------

The figures below are taken at three corners of process, supply and temperature. The trim and supply benches keep the process and supplies of a corner and sweep the temperature. Mismatch runs are fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 12 28 12 12 20

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDD
     - VDDD
     - Temperature
   * - tt
     - tt
     - typical
     - 1.8 V
     - 1.2 V
     - 27 °C
   * - slow_cold
     - ss
     - wcs
     - 1.62 V
     - 1.08 V
     - -25 °C
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 105 °C

Electrical characteristics
--------------------------

Every figure of this section comes from the CI run of .ci/run on commit 48ea52b named in the README (2026-12-26), except the rows that name another run or a record. Each whole-circuit run simulates the extracted netlist of the drawn core (wiring capacitance, 5,818 fF in all, and no wire resistance) together with the schematic netlists of comparator, srlatch, outbuf, relaxosc and azotick, which carry estimated wire loads. signoff words these rows "on the schematic" because comparator, srlatch and outbuf have no layout. Whole-circuit runs of the macro's netlists need ``.options method=gear reltol=5e-5 abstol=1e-13 chgtol=1e-16``, as benches/sensor.sp sets them for every whole-circuit bench (its klu only speeds the runs). With ngspice's default tolerances the runs stall at comparator edges, and in a schematic run of an earlier form of the circuit the period moved by 1.4 % between option sets (design notes, Whole circuit). Min and max are taken over the three corners unless the conditions name mismatch samples, and typical is the tt corner. The frequency sensitivity is the slope between the 0 and 100 °C points of each trim table.

.. list-table::
   :header-rows: 1
   :widths: 26 24 9 9 9 8 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency, untrimmed
     - 27 °C
     - 82.76
     - 100.79
     - 124.79
     - kHz
     - osc, extracted core
   * - Frequency, untrimmed
     - 27 °C, tt, 30 mismatch samples (typ is their mean)
     - 95.40
     - 101.84
     - 107.79
     - kHz
     - osc, extracted core
   * - Frequency spread, 1 sigma
     - 27 °C, tt, 30 mismatch samples
     -
     - 3.15
     -
     - %
     - osc, extracted core
   * - Frequency spread, 1 sigma
     - 27 °C, tt, 200 mismatch samples (typ; max is the one-sided 95 % bound)
     -
     - 3.98
     - 4.35
     - %
     - records/spread.txt, extracted core
   * - Frequency
     - -25 °C
     - 69.61
     - 84.66
     - 104.70
     - kHz
     - trim, extracted core
   * - Frequency
     - 105 °C
     - 102.38
     - 125.00
     - 155.19
     - kHz
     - trim, extracted core
   * - Frequency sensitivity
     - 0 to 100 °C
     - 0.252
     - 0.310
     - 0.388
     - kHz/°C
     - trim, extracted core
   * - Frequency sensitivity
     - 0 to 100 °C, tt, 10 mismatch samples
     - 0.300
     -
     - 0.329
     - kHz/°C
     - trim, extracted core
   * - Duty cycle of OUT
     - at each corner's own supply and temperature
     - 49.91
     - 50.08
     - 50.12
     - %
     - osc, extracted core
   * - Error after two-point trim, largest magnitude
     - -25 to 105 °C at the fifteen temperatures, trimmed at 0 and 100 °C
     -
     - 0.098
     - 0.208
     - °C
     - trim, extracted core
   * - Error after two-point trim, largest magnitude
     - -25 to 105 °C at the fifteen temperatures, tt, 10 mismatch samples
     - 0.101
     -
     - 0.553
     - °C
     - trim, extracted core
   * - Error after two-point trim, largest magnitude
     - as above, 80 mismatch samples (typ is the mean of their worst magnitudes)
     - 0.082
     - 0.205
     - 0.553
     - °C
     - records/trim.txt, extracted core
   * - Supply sensitivity
     - steepest slope between neighbouring supplies of 1.62, 1.8, 2.5, 3.3 and 3.6 V, at -25, 27 and 105 °C
     - 0.126
     - 0.144
     - 0.157
     - °C/V
     - records/supply.txt, extracted core
   * - Supply sensitivity
     - as above, with only 1.62 V, 3.6 V and the corner's own supply at -25 and 105 °C
     - 0.081
     - 0.089
     - 0.090
     - °C/V
     - supply, extracted core
   * - Reading shift with VDDD
     - 27 °C, trimmed at VDDD 1.08 V, read at 1.32 V
     - 0.080
     - 0.155
     - 0.224
     - °C
     - vddd, extracted core
   * - Power, both supplies
     - 1.8 V, 27 °C, tt
     -
     - 7.90
     -
     - µW
     - power, extracted core
   * - Start-up time
     - 10 µs ramp of both supplies, to both loops settled and a full period of OUT
     - 68.4
     - 97.0
     - 97.0
     - µs
     - startup, extracted core
   * - Start-up time
     - ff, -25 °C, 1.62 V, where the PTAT start-up is weakest
     -
     -
     - 66.7
     - µs
     - startup, extracted core
   * - Start-up time
     - VDDD 10 µs before VDD, 10 µs after and 100 µs after, tt and slow_cold, from the later supply
     - 23.9
     -
     - 97.0
     - µs
     - startup, extracted core
   * - Edges of OUT before VH reaches 0.5 V
     - every corner and every supply order above
     -
     - 0
     - 0
     - edges
     - startup, extracted core
   * - VH
     - core under its loads
     - 0.5943
     - 0.5986
     - 0.6014
     - V
     - core configuration, extracted core alone
   * - VL
     - core under its loads
     - 0.3566
     - 0.3592
     - 0.3609
     - V
     - core configuration, extracted core alone
   * - Comparator delay at VH
     - in the running oscillator, at each corner's own supply and temperature
     - 94.2
     - 149.3
     - 211.2
     - ns
     - osc, extracted core
   * - Four comparator delays as a share of the period
     - at each corner's own supply and temperature
     - 5.78
     - 6.00
     - 5.86
     - %
     - osc, extracted core

The three frequency rows at -25, 27 and 105 °C take each corner at its own supplies. The largest trimmed error comes at 80 °C at tt, at -25 °C at slow_cold and in the mismatch sample with the largest error (sample 2), and at 70 °C at fast_hot. The reference's coefficient was retuned with VL at 0.6 VH so that the worst errors at slow_cold and fast_hot are about equal (design notes, Comparator delay and the trim error). The supply sensitivity's first row comes from the supply record, which takes all five supplies at every temperature (make record-supply on cdd9fc9, the circuit of the CI run); its steepest slopes lie at 105 °C between 3.3 and 3.6 V, where the frequency's rise with VDD steepens (design notes, Model). CI's supply bench keeps only the range's ends and the corner's own supply at -25 and 105 °C, which steps over that bend.

Design margins
--------------

These rows judge the circuit rather than its function at the port. They come from the same CI run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 44 10 10 10 10 16

   * - Margin
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Limit
   * - Phase margin of the PTAT generator loop
     - 57.2
     - 59.3
     - 54.9
     - deg
     - at least 45
   * - Phase margin of the reference loop
     - 83.4
     - 85.1
     - 82.4
     - deg
     - at least 45
   * - Largest gate-oxide voltage, steady state at 3.6 V
     -
     - 2.71
     - 3.09
     - V
     - at most 3.3
   * - Largest gate-oxide voltage during the 10 µs ramp to 3.6 V
     -
     - 3.02
     - 3.22
     - V
     - at most 3.3
   * - Largest gate-oxide voltage, VDD at 3.6 V and VDDD off
     -
     - 2.71
     - 3.08
     - V
     - at most 3.3
   * - Saturation margin of the amplifier transistors, comparators where they decide, 1.62 V
     -
     - 57.2
     - 12.0
     - mV
     - at least 0
   * - Saturation margin of the amplifier transistors, comparators where they decide, 3.6 V
     -
     - 57.8
     - 12.4
     - mV
     - at least 0
   * - Saturation margin of every source, sink, mirror and cascode, 1.62 V
     -
     - 40.0
     - 26.1
     - mV
     - at least 0
   * - Saturation margin of every source, sink, mirror and cascode, 3.6 V
     -
     - 40.3
     - 26.6
     - mV
     - at least 0
   * - Saturation margin of the comparators at their recovery crossing, 1.62 V
     -
     - 4.0
     - -12.4
     - mV
     - at least 0, not met
   * - Saturation margin of the comparators at their recovery crossing, 3.6 V
     -
     - 4.0
     - -12.3
     - mV
     - at least 0, not met

Each amplifier transistor is judged where it works: the error amplifiers over whole half periods of the capacitor ramp, and each comparator's pair, tail and mirror at the crossing it decides (vc falling through VL for the low comparator, rising through VH for the high one). The smallest margins there are the comparator mirror outputs (xhigh.xm6). Every other current source, sink, mirror and cascode is judged from one turning point of the capacitor voltage to the next, the overshoot past each threshold included; the smallest are the discharge cascode and the sink legs, which share what the stack has under VL. Each comparator is also judged at its other crossing, while it recovers from overdrive. There the low comparator's pair device (xlow.xm4) is out of saturation at fast_hot as the capacitor voltage climbs back through VL, because the fully tipped stage rides up to its triode edge, which bounds its swing. That crossing does not time the period, since the latch has already changed state. signoff/pending and the design notes give the attempts made on it.

Main curves
-----------

.. figure:: frequency_temperature.png
   :alt: frequency of OUT against temperature at tt, slow_cold and fast_hot

   Untrimmed frequency against temperature at each corner's own supplies. The points are the transistor runs of the trim bench at the fifteen temperatures on the extracted core (CI run of 48ea52b) and the lines are the model's 1 °C sweeps (model/sweep, make sweep on 5f05fa3, see Model). The model's frequency lies within 40 ppm of the transistor points of its own bench.

.. figure:: trim_residual.png
   :alt: error after the two-point trim against temperature

   Reading minus temperature after the two-point trim at 0 and 100 °C. The points are the transistor runs at the three corners and the grey lines the ten mismatch samples at tt (trim bench at the fifteen temperatures, extracted core, CI run of 48ea52b). The coloured lines are the model's 1 °C sweeps, each trimmed in the same way.

.. figure:: frequency_supply.png
   :alt: frequency change against VDD at -25, 27 and 105 degrees

   Frequency change from its value at VDD = 1.62 V against VDD at -25, 27 and 105 °C, at each corner with its own VDDD. The points are the transistor runs of the supply bench (extracted core, CI run of 48ea52b), which takes five supplies at 27 °C and the range's ends and the corner's own supply at -25 and 105 °C, and the lines the model's supply sweeps (make sweep on 5f05fa3), whose supply terms are fitted at 0 and 80 °C. At tt, 27 °C, 1 °C is 3,080 ppm of the frequency. The largest change, 369 ppm at fast_hot, 105 °C and 3.6 V, moves that corner's reading by about 0.15 °C. At -25 °C both curves turn down at the top of the range, the transistors' after a peak of +182 ppm at 3.3 V (records/supply.txt, all five supplies at every temperature) and the model's after +153 ppm near 3.0 V, its quadratic extrapolated from the two fitted temperatures.

.. figure:: startup.png
   :alt: VH and OUT against time after the supply ramp

   VH and OUT at tt, 27 °C, with VDD and VDDD ramped together from 0 in 10 µs (start-up bench, extracted core, CI run of 48ea52b). VH passes 0.5 V at 72.1 µs, and the first edge of OUT follows at 78.4 µs. The dashed line marks the start-up time of 97.0 µs, when both loops are within 1 % and a full period has passed.

The plots are drawn by ``python3 tools/plots.py RUN``, where RUN is the spec folder of a sign-off run of the sensor (build/signoff/azotick/spec of the CI run named above). The script also reads the model's sweeps from model/sweep and fails, naming the missing file, when any input of a plot is absent. It needs matplotlib.

Trim
----

Every part is trimmed at two die temperatures, 0 and 100 °C. Its frequency is measured at each, at the VDD and VDDD that it will run on, and the two frequencies f0 and f100 (or the counts that stand for them) are stored. A later frequency f is read as

.. math::

   T = 100\,^{\circ}\mathrm{C} \cdot \frac{f - f_0}{f_{100} - f_0}

The reading is linear in frequency and not in period, because the frequency is close to proportional to absolute temperature. Both points must be measured on every part, since the sensitivity of the ten mismatch samples ranges from 0.300 to 0.329 kHz/°C and the frequency of thirty samples at 27 °C spreads by 3.1 % (1 sigma). An error in the chamber temperature at a trim point goes straight into the reading, at full weight at that point and in proportion to the distance from the other point elsewhere. The trimmed errors in this datasheet take the trim temperatures as exact.

The sensor must be trimmed with the same VDDD that it is read with, because the reading moves by up to 0.22 °C when VDDD goes from 1.08 to 1.32 V (see Caveats). VDD matters much less (0.14 °C/V at most).

Reading the output
------------------

OUT is asynchronous to the counter's clock and must be synchronized into its domain before edges are counted. A reading must not begin within 200 µs of the later supply coming up, which is the specification's start-up limit (97.0 µs was the longest start-up in the runs). Either of two methods can be used.

Period counting
   The counter counts cycles of a reference clock of frequency f_ref over N whole periods of OUT, from one rising edge to the N-th rising edge after it. The count is M = N·f_ref/f, so f = N·f_ref/M. With the trim stored as counts M0 and M100 over the same N, the reading is T = 100 °C·(1/M - 1/M0)/(1/M100 - 1/M0), which needs one division a reading. One clock cycle changes the reading by about f²/(N·f_ref·S), where S is the sensitivity in Hz/°C.

Window counting
   The counter counts rising edges K of OUT in a window of length T_w timed by the reference clock. The count is K = f·T_w, and the reading T = 100 °C·(K - K0)/(K100 - K0) is linear in the count. One count is 1/(T_w·S) of temperature, so at tt, where S is 310 Hz/°C, a resolution of 0.1 °C needs a window of 32 ms.

Both methods take the frequency relative to the reference clock. A relative change ε of that clock between trim and reading moves the reading by about ε·f/S, which at tt, 27 °C is 0.33 °C for every 0.1 % of clock error.

Period jitter and averaging
---------------------------

ngspice's devices are silent in transient, so the period jitter is an estimate from .noise analyses at tt on the extracted core, not a transient figure. The estimate below was made on the circuit before VL moved from 0.5 VH to 0.6 VH and the capacitor from 4.7 to 5.9 pF, and has not been made again. The ramp is now 20 % slower, so the comparator share of the jitter, which goes as the input noise over the ramp slope, is about 25 % larger. benches/noise_comparator.sp gives each comparator's input-referred noise at its trip point, biased from the core as in the oscillator, and benches/noise_reference.sp gives the noise of VH, VL, the window VH - VL and the charge current of the core under the oscillator's loads. azotick/noise.py turns the spectra into time. A threshold error moves the capacitor's turning point, so it lengthens both ramps of that cycle and counts twice, and a charge-current error changes the slope of both ramps.

At 27 °C each comparator has 179 µV rms of input noise from 1 kHz to 1/(2·t_d) (3.3 MHz), the window carries 239 µV over the same band and 81 µV from 0.1 Hz to 1 kHz, and the charge current 1060 ppm from 1 kHz to 50 kHz and 420 ppm from 0.1 Hz to 1 kHz. One period of 0.1 °C is 3.07 ns at 27 °C (0.311 kHz/°C at 100.6 kHz).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Estimate at tt
     - -25 °C
     - 27 °C
     - 105 °C
   * - white period jitter, rms (flicker held flat below 10 kHz)
     - 16.7 ns
     - 14.8 ns
     - 12.7 ns
   * - 0.1 °C of period
     - 4.38 ns
     - 3.07 ns
     - 2.01 ns
   * - periods for 0.1 °C rms, white noise only
     - 15
     - 24
     - 40
   * - reading error over 100 periods, with flicker from 0.1 Hz
     - 0.13 °C
     - 0.16 °C
     - 0.19 °C
   * - reading error over 1,000 periods, with flicker
     - 0.11 °C
     - 0.13 °C
     - 0.16 °C
   * - reading error over 20,000 periods, with flicker
     - 0.082 °C
     - 0.098 °C
     - 0.119 °C

A single period cannot resolve 0.1 °C. With white noise alone a reading of a few tens of periods would, but the flicker noise of the reference window and of the charge current does not average out, and with it the estimate reaches 0.1 °C at 27 °C only near 20,000 periods (0.2 s). A counter that averages 1,000 periods (10 ms) reads to about 0.13 °C rms at 27 °C. The figures beyond about 10,000 periods depend on the lowest simulated frequency (0.1 Hz) and are uncertain. The estimate treats its sources as independent, leaves out the noise of the oscillator's mirrors, supply noise and the comparators' overdriven decision, and was made at one operating point of each block.

Model
-----

model/azotick.va is a Verilog-A model under OpenVAF with the ports of the top level. It integrates phase on an internal node at f = 1/(2·ΔV/S + 4·t_d) and shapes OUT from it without events. ΔV is VH - VL, S the ramp slope of the capacitor and t_d the loop delay at each threshold (comparator, latch and switch, with the ramp's overshoot). Each enters as a cubic in temperature about 27 °C, times a quadratic in VDD whose coefficients move linearly with temperature. The terms are fitted, at the corner the model bench runs, to settled runs of the whole circuit on the extracted core: the temperature terms at nine temperatures from -25 to 105 °C at the corner's own supply, the supply terms at 0 and 80 °C at 1.62, 2.5 and 3.6 V.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Model bench (make sweep on 5f05fa3)
     - tt
     - slow_cold
     - fast_hot
   * - model against transistors after the trim, nine temperatures
     - 0.0245 °C
     - 0.0215 °C
     - 0.0245 °C
   * - frequency change from 1.62 to 3.6 V at -25 °C, transistors and model
     - +153 and +104 ppm
     - +146 and +117 ppm
     - +164 and +136 ppm
   * - the same at 105 °C
     - +353 and +304 ppm
     - +343 and +298 ppm
     - +369 and +330 ppm
   * - worst trimmed error of the model's 1 °C sweep
     - -0.104 °C at 70 °C
     - -0.221 °C at -25 °C
     - -0.225 °C at 60 °C

The agreement row model_agreement (at most 0.5 °C) and the supply row model_supply_change (at most 100 ppm at -25 and 105 °C, where no supply term is fitted) are judged at tt in CI (README). The untrimmed model frequency lies within 40 ppm of the transistors' at the nine temperatures. The model's supply change falls short of the transistors' by 28 to 49 ppm at the temperature ends, about 0.02 °C of reading, because its supply coefficients move in a straight line with temperature where the transistors' grow faster at both ends (design notes, Model). The 1 °C sweeps from -25 to 105 °C and the supply sweeps from 1.62 to 3.6 V in model/sweep come from the same runs (model/sweep/record.txt). At tt and fast_hot the sweep's worst error falls between the fifteen temperatures that the trim bench reads, so a 1 °C sweep can find more than they do.

Layout
------

.. figure:: core_layout.png
   :alt: layout of the drawn core
   :width: 50 %

   The drawn core (ptat, vref, both amplifiers and the bias bank), 0.092 mm².

The core is drawn by layout/core.py as one cell. It holds the npn13G2 units in two common-centroid arrays with a ring of dummies and the rppd resistors as one column of straight segments, with R2a and R2b interleaved around R1 and the R3 string's fifteen equal units interleaved about its VL tap. In the core configuration of the same CI run it passed DRC with no violation, matched LVS (151 devices and 10 ports), and met the reference window at the three corners, LU.b (11.5 µm against 20 µm) and the wide-line spacing rules. The oscillator, the comparators, the latch and the output buffer are not drawn yet.

Caveats
-------

The 8x units of the PTAT pair run at about 6 nA each, with Vbe near 0.53 V. That is below the current range in which the kit's npn13G2 model was fitted, so the curvature of Vbe there is an extrapolation of the model. The bow that the reference coefficient cancels, and with it the trimmed error, rests on that curvature. The two-point trim removes offset and gain but not a bow, so silicon with a different curvature will show a larger trimmed error until R2a and R2b are retuned.

The reading depends on VDDD, because the comparator gain stages, the latch and the switch drivers run from it. With the trim at VDDD 1.08 V and the reading at 1.32 V, the reading at 27 °C moves by 0.15 °C at tt, 0.22 °C at slow_cold and 0.08 °C at fast_hot (vddd_shift). That is about 1 °C per volt of VDDD at slow_cold, so VDDD should be the same at trim and in use and be held within its regulation.

Only the core is drawn and extracted. The capacitor, comparators, latch and buffer are schematic netlists with estimated wire loads, and the core's extraction holds no wire resistance. The frequency will move when they are drawn, which the trim absorbs, and the trimmed error must be checked again then.

The mismatch figures of CI rest on ten fixed-seed samples for the trimmed error and thirty for the frequency spread. The records, made outside CI on the circuit as it stands, take more. Over 200 samples the untrimmed spread is 3.98 % with a 95 % upper bound of 4.35 % (records/spread.txt), below the specification's 5 % and above the design target of 3.2 % that the plan set. The spread is held by the two npn13G2 arrays of the PTAT generator and the reference (about 1.9 % each), the comparators (about 1.2 %) and the matched MOS of the core (design notes, Frequency spread by block); it is removed by the trim and does not enter the trimmed error except through the bow. In the same record the comparator delay takes 1.8 to 10.6 % of the period (5.998 % without mismatch), as the comparators' offsets move their delays. Where a comparator's offset exceeds the overshoot past its threshold, the ramp turns before it crosses the threshold, as in 2 of the 200 samples, and the delay has no meaning there. A fixed share is removed by the trim. Over 80 samples read at the specification's fifteen temperatures (records/trim.txt) the worst trimmed error is -0.553 °C and the mean of the samples' worst magnitudes 0.205 °C, with no sample above 1 °C.

The supply figures are near the resolution of the runs. Periods that pass under different solver fallbacks agree within about 50 ppm, and the neighbour slope resolves about 0.05 °C/V between 3.3 and 3.6 V (README, Simulation cost).

Power at tt is 7.92 µW, which meets the specification's 16 µW and its 8 µW stretch figure.
