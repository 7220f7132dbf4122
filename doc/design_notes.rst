Design notes
============

Each design failure met during the work is kept here with its cause and its fix. Figures come from schematic runs of single blocks at tt unless a corner is named.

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
