* whole sensor with its next stage, shared by the decks
.include cells/relaxosc.spice
.include cells/azotick.spice

xdut vdd vddd 0 out azotick

* one stdcell input and its route
xload loadout out vddload 0 sg13g2_inv_1
xroute out 0 cparasitic c=50f

* tight charge and current tolerances, because the default ones stall at comparator edges
* and move the period by 1.4 %; the KLU solver gives the same periods within 1 ppm at three quarters of the CPU time
.options method=gear reltol=5e-5 abstol=1e-13 chgtol=1e-16 klu
