.subckt core VDD VSS VH VL ICHG IDIS ITAILH ITAILL ILOADH ILOADL

xptat VDD VSS PBIAS PCASC ptat
xvref VDD VSS PBIAS PCASC VH VL vref

* pmos copies, half a ptat unit each
* same w and l as the ptat mirror so the ichg to idis ratio tracks it
xm1 disrail PBIAS VDD VDD sg13_hv_pmos w=1.5u l=10u ng=1 as=0.44p ad=0.44p ps=3.58u pd=3.58u
xm2 IDIS PCASC disrail VDD sg13_hv_pmos w=1.5u l=1u ng=1 as=0.44p ad=0.44p ps=3.58u pd=3.58u
xm3 refrail PBIAS VDD VDD sg13_hv_pmos w=1.5u l=10u ng=1 as=0.44p ad=0.44p ps=3.58u pd=3.58u
xm4 nref PCASC refrail VDD sg13_hv_pmos w=1.5u l=1u ng=1 as=0.44p ad=0.44p ps=3.58u pd=3.58u
xm5 cascrail PBIAS VDD VDD sg13_hv_pmos w=0.75u l=10u ng=1 as=0.22p ad=0.22p ps=2.08u pd=2.08u
* the cascode is short like the others, because a 10 um one left xm5 20 mV out of saturation at slow_cold
xm6 ncasc PCASC cascrail VDD sg13_hv_pmos w=0.75u l=1u ng=1 as=0.22p ad=0.22p ps=2.08u pd=2.08u

* nmos reference, cascoded so its drain sits where the outputs sit
xm7 nref ncasc reflow VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm8 reflow nref VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 20 um long composite diode sets ncasc for about 0.25 v on the lower sink devices
xm9a ncasc ncasc casclow VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u
xm9b casclow ncasc VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.09p ad=0.09p ps=1.18u pd=1.18u

* cascoded sinks, 0.1 ua each
* at 3.6 v the cascode drain sits near 3.2 v, where impact ionization adds about 0.6 % to the sink current
xm10 chglow nref VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm11 ICHG ncasc chglow VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm12 tailhlow nref VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm13 ITAILH ncasc tailhlow VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm14 taillow nref VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm15 ITAILL ncasc taillow VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* vddd load sinks, 0.05 ua each
* no cascode, the pins sit near 0.6 v
xm16 ILOADH nref VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm17 ILOADL nref VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends core
