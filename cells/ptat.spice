.subckt ptat VDD VSS PBIAS PCASC

* error amplifier
xamp VDD VSS top8 top1 PBIAS nbias ota

* pmos mirror 2:1, unit 0.2 ua
* 30 um2 a unit keeps the 2:1 ratio near 0.6 % sigma under the 0.8 pF gate bank
xm1a mid1a PBIAS VDD VDD sg13_hv_pmos w=3u l=10u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm1b mid1b PBIAS VDD VDD sg13_hv_pmos w=3u l=10u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm2 mid8 PBIAS VDD VDD sg13_hv_pmos w=3u l=10u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm3a top1 PCASC mid1a VDD sg13_hv_pmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm3b top1 PCASC mid1b VDD sg13_hv_pmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm4 top8 PCASC mid8 VDD sg13_hv_pmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* npn13g2 4:32 in a 6 x 6 common centroid
* selft=0 because every unit dissipates under 1 uw
xq1 top1 top1 emit VSS npn13G2 Nx=1 selft=0
xq2 top1 top1 emit VSS npn13G2 Nx=1 selft=0
xq3 top1 top1 emit VSS npn13G2 Nx=1 selft=0
xq4 top1 top1 emit VSS npn13G2 Nx=1 selft=0
xq5 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq6 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq7 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq8 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq9 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq10 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq11 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq12 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq13 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq14 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq15 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq16 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq17 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq18 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq19 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq20 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq21 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq22 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq23 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq24 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq25 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq26 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq27 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq28 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq29 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq30 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq31 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq32 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq33 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq34 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq35 base8 base8 emit VSS npn13G2 Nx=1 selft=0
xq36 base8 base8 emit VSS npn13G2 Nx=1 selft=0

* ptat and emitter lift resistors
* rptat sets i8 = 0.20 ua at 27 c with the model's dvbe of 73.4 mv, re lifts emit by about 0.25 v
xrptat top8 base8 VSS rppd w=1u l=1428u
xre emit VSS VSS rppd w=0.5u l=812u

* amplifier bias and cascode gate
* the amplifier copy has no cascode so the loop can start before pcasc is up
xm5 nbias PBIAS VDD VDD sg13_hv_pmos w=0.75u l=10u ng=1 as=0.22p ad=0.22p ps=2.08u pd=2.08u
xm6 PCASC nbias VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xm7a cascref PCASC VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm7b PCASC PCASC cascref VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u

* start-up
* while top1 sits low, the stack current is scaled up through kick and sourced into top1 and nbias,
* which biases the amplifier with its inputs in the starting order; once base8 is up xm9 takes it all
* the 80 um stack bounds the always-on current, which still rises to about 0.23 ua at 3.6 v, 105 c
xm8a pull1 top1 VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm8b pull2 top1 pull1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm8c pull3 top1 pull2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm8d pull4 top1 pull3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm8e pull5 top1 pull4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm8f pull6 top1 pull5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm8g pull7 top1 pull6 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm8h start top1 pull7 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
* xm9 senses base8, not top1: fast and cold, the 1x diodes pass 0.58 v at a few na while base8 still
* charges, and a top1 detector let go there and left the loop creeping for 190 us
* short and wide so it outpulls the stack at 3.6 v, 105 c, where a weaker one left the start-up half on
xm9 start base8 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm12 start start VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
* cascode on pbias keeps the gate-drain voltage of xm10 under 3.3 v while kick rests near vdd
xm10 kick_low start VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xm16 kick PBIAS kick_low VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xm13 kick kick VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm14 top1 kick VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
* an eighth of the kick is enough for the amplifier bias; a full copy let xm6 pull pcasc to 0 during the
* ramp at 3.6 v, 3.54 v across the cascode gates
xm15 nbias kick VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* runaway clamp
* without it a surge can park top1 above the amplifier input range with pbias low, a second dc solution
xm11 VDD top1 PBIAS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends ptat
