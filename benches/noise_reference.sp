azotick reference noise on VH, VL and the threshold window, core alone under the oscillator's loads
* run in a folder that holds header.spice and cells.spice of a sign-off run's osc bench (spec/osc/CORNER)
.include header.spice
.include cells.spice

rsupply supply vdd 10
vsupply supply 0 {vdd} ac 1
vdigital vddd 0 {vddd}
xcore vdd 0 vh vl ichg idis itailh itaill iloadh iloadl core

* next-stage inputs, as in the core bench
* hcharge turns the charge current into 1 V/uA for the noise output
xcharge chargediode chargediode vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vcharge chargediode ichg 0
hcharge charge 0 vcharge 1meg
xtailh itailh itailh vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtaill itaill itaill vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsink idis idis 0 0 sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xloadh iloadh iloadh vddd vddd sg13_hv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xloadl iloadl iloadl vddd vddd sg13_hv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvh vh 0 cparasitic c=0.2p
xvl vl 0 cparasitic c=0.1p

* one string segment alone, to show that rppd makes thermal noise
icheck 0 check dc 100n ac 1
xcheck check 0 0 rppd w=0.5u l=1697u

* no klu, because it breaks .noise
.options method=gear reltol=5e-5 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
optran 0 0 0 1u 200u 0
op
let vh_v = v(vh)
let vl_v = v(vl)
let ichg_na = 1e9 * i(vcharge)
let check_ohm = v(check) / 100n
print vh_v vl_v ichg_na check_ohm
if ( vh_v lt 0.5 or vh_v gt 0.7 )
  echo "vh outside its window of 0.5 to 0.7 v, so no figure is given"
  quit 1
end

* spectra for the band integrals
set filetype=ascii
noise v(vh) vsupply dec 20 0.1 100meg
setplot previous
wrdata noise_vh.txt onoise_spectrum
noise v(vl) vsupply dec 20 0.1 100meg
setplot previous
wrdata noise_vl.txt onoise_spectrum
noise v(vh,vl) vsupply dec 20 0.1 100meg
setplot previous
wrdata noise_window.txt onoise_spectrum
noise v(charge) vsupply dec 20 0.1 100meg
setplot previous
wrdata noise_charge.txt onoise_spectrum

* totals from 1 khz up to 1/(2 td)
noise v(vh) vsupply dec 50 1k 3.33meg
print onoise_total
noise v(vl) vsupply dec 50 1k 3.33meg
print onoise_total
noise v(vh,vl) vsupply dec 50 1k 3.33meg
print onoise_total

* the string segment against sqrt(4kTR)
noise v(check) icheck dec 1 1k 1meg
setplot previous
let thermal = sqrt(4 * 1.380649e-23 * 300.15 * op1.check_ohm)
print onoise_spectrum thermal
.endc
.end
