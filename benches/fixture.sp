* whole sensor with its supplies and its next stage, shared by the decks
.include cells/core.spice
.include cells/relaxosc.spice
.include cells/azotick.spice

* both supplies ramp from zero in 10 us, the analog one through 10 ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vdigital vddd 0 pwl(0 0 10u {vddd})
vload vddload 0 pwl(0 0 10u {vddd})

xdut vdd vddd 0 out azotick

* one stdcell input and its route
xload loadout out vddload 0 sg13g2_inv_1
xroute out 0 cparasitic c=50f

* the core settles within 100 us at every corner and supply, so measurements start at 110 us
* tight charge and current tolerances, because the default ones stall at comparator edges
* and move the period by 1.4 %
.options method=gear reltol=5e-5 abstol=1e-13 chgtol=1e-16
