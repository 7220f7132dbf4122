.subckt vref VDD VSS PBIAS PCASC VH VL

* mirror, near the current density of the ptat unit so pcasc fits
* 30 um2 a branch keeps the gate bank on drive near 0.4 pF
xm1 mirror1 drive VDD VDD sg13_hv_pmos w=4u l=7.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm2 top1 PCASC mirror1 VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm3 mirror8 drive VDD VDD sg13_hv_pmos w=4u l=7.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm4 top8 PCASC mirror8 VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm5 mirrorout drive VDD VDD sg13_hv_pmos w=4u l=7.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm6 VH PCASC mirrorout VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* error amplifier
* top8 on the non-inverting input, because the 8x side has the larger impedance
xamp VDD VSS top8 top1 drive bias ota
xm7 biasmirror PBIAS VDD VDD sg13_hv_pmos w=0.75u l=10u ng=1 as=0.22p ad=0.22p ps=2.08u pd=2.08u
xm8 bias PCASC biasmirror VDD sg13_hv_pmos w=0.75u l=1u ng=1 as=0.22p ad=0.22p ps=2.08u pd=2.08u

* diodes, 2 and 16 units
* dissipation is far below 1 uW a device, so selft=0
xq1 top1 top1 emitter VSS npn13G2 Nx=1 selft=0
xq2 top1 top1 emitter VSS npn13G2 Nx=1 selft=0
xq3 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq4 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq5 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq6 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq7 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq8 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq9 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq10 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq11 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq12 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq13 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq14 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq15 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq16 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq17 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0
xq18 diode8 diode8 emitter VSS npn13G2 Nx=1 selft=0

* ptat and ctat resistors
* xr2 and xr3 stay equal, and their length against xr1 sets the tc of vh
* tuned on the whole circuit's trim residual, which was 0.96 c at -390 ppm/K: -47 ppm/K at 5840 um, and
* about -22 ppm/K at 5935 um since vl moved to 0.6 vh, which evens the worst residual of the three corners
xr1 top8 diode8 VSS rppd w=0.5u l=741u
xr2 top1 emitter VSS rppd w=0.5u l=5935u
xr3 top8 emitter VSS rppd w=0.5u l=5935u
* emitter lift for the ota input range
xr4 emitter VSS VSS rppd w=0.5u l=621u

* output string and filters
* 15 units of 228.46 um, drawn interleaved; the total, retuned with xr2, holds vh = 0.60 v
* vl taps 9 units up (vl = 0.6 vh, 0.356 v at fast_hot), so the discharge cascode and the sink legs,
* 0.29 v together at 105 c, stay saturated through the overshoot below vl
xr5 VH VL VSS rppd w=0.5u l=1370.76u
xr6 VL VSS VSS rppd w=0.5u l=2056.14u
xc1 VH VSS cap_cmim w=36u l=36u
xc2 VL VSS cap_cmim w=36u l=36u

* start-up detector
xm9 sense PBIAS VDD VDD sg13_hv_pmos w=0.3u l=15u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xm10 sense sense VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm11 sense VH VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* start-up injection into top1
* a switched ptat copy of 0.25 to 0.4 uA lifts top1 into the ota input range from zero current when cold
* xr7 limits it while pbias still swings during the ptat start at 3.6 v
xm12 pull sense VSS VSS sg13_hv_nmos w=5u l=10u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
* cascode keeps xm12 gate-drain under 3.3 v, wide because pbias is near 0.7 v at 1.62 v
xm13 kick PBIAS pull VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm14 kick kick VDD VDD sg13_hv_pmos w=1u l=5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr7 VDD limit VSS rppd w=0.5u l=295u
xm15 inject PBIAS limit VDD sg13_hv_pmos w=1.8u l=2u ng=1 as=0.522p ad=0.522p ps=4.18u pd=4.18u
xm18 top1 kick inject VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* xm16 holds kick at vdd and xm17 keeps the cascode biased while the start-up is off,
* because femtoampere nodes there stop the operating point from converging
xm16 kick PBIAS VDD VDD sg13_hv_pmos w=0.3u l=15u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xm17 pull bias VSS VSS sg13_hv_nmos w=0.3u l=15u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

.ends vref
