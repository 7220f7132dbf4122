azotick comparator input noise at the trip point of each comparator, biased from the core
* run in a folder that holds header.spice and cells.spice of a sign-off run's osc bench (spec/osc/CORNER)
.include header.spice
.include cells.spice

rsupply supply vdd 10
vsupply supply 0 {vdd}
vdigital vddd 0 {vddd}
xcore vdd 0 vh vl ichg idis itailh itaill iloadh iloadl core

* oscillator inputs on the charge and sink pins
xcharge ichg ichg vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsink idis idis 0 0 sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xcw1 vh 0 cparasitic c=35f
xcw2 vl 0 cparasitic c=35f

* comparators as in relaxosc, each with vc replaced by a source on its own threshold
* a source from the threshold to vc keeps the reference noise common to both inputs, so it drops out
xhigh vdd vddd 0 high vh reset itailh iloadh comparator
vhigh high ramphigh dc -2m ac 0
vramphigh ramphigh vh dc 0 pwl(0 0 2m 4m)
xlow vdd vddd 0 vl low set itaill iloadl comparator
vlow ramplow low dc -2m ac 0
vramplow vl ramplow dc 0 pwl(0 0 2m 4m)
xcw3 reset 0 cparasitic c=3f
xcw4 set 0 cparasitic c=3f

* no klu, because it breaks .noise
.options method=gear reltol=5e-5 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
optran 0 0 0 1u 200u 0
op
let vh_v = v(vh)
let vl_v = v(vl)
print vh_v vl_v
if ( vh_v lt 0.5 or vh_v gt 0.7 )
  echo "vh outside its window of 0.5 to 0.7 v, so no figure is given"
  quit 1
end

* trip points from a slow ramp of both inputs
* a dc sweep restarts the core from nothing and fails, so the ramp stands in for it
* op takes the ramp's value at time zero, so the ramp starts at zero and the dc source holds the offset
tran 2u 2m
let half = 0.5 * v(vddd)[0]
let over_high = v(high) - v(vh)
let over_low = v(vl) - v(low)
meas tran trip_high find over_high when v(reset)=$&half rise=1
meas tran trip_low find over_low when v(set)=$&half rise=1
print trip_high trip_low
alter vhigh $&trip_high
alter vlow $&trip_low
op
let out_high = v(reset)
let out_low = v(set)
let in_high = v(high) - v(vh)
let in_low = v(vl) - v(low)
print out_high out_low in_high in_low

* input-referred spectra, from which the band integrals are taken
set filetype=ascii
noise v(reset) vhigh dec 20 1 100meg
setplot previous
wrdata noise_high.txt inoise_spectrum onoise_spectrum
noise v(set) vlow dec 20 1 100meg
setplot previous
wrdata noise_low.txt inoise_spectrum onoise_spectrum

* band totals from 1 khz up to 1/(2 td)
noise v(reset) vhigh dec 50 1k 3.33meg
print inoise_total onoise_total
noise v(set) vlow dec 50 1k 3.33meg
print inoise_total onoise_total
.endc
.end
