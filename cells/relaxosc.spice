.subckt relaxosc VDD VDDD VSS VH VL ICHG IDIS ITAILH ITAILL ILOADH ILOADL Q

* timing capacitor
* 5.9 pF: vh - vl is 0.4 vh, so c is 5/4 of the 4.7 pF of a window of vh/2, which keeps the period near 10 us
xc1 vc VSS cap_cmim w=62.6u l=62.6u

* charge source, x3 from the ichg diode
xm1 ICHG ICHG VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm2 source ICHG VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm3 source ICHG VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm4 source ICHG VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm5 vc pcasc source VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* source cascode bias
* long diode puts pcasc about 0.25 v under the ichg gate, which leaves the mirror 0.2 to 0.3 v
xm6 pcasc pcasc VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xm7 pcasc IDIS VSS VSS sg13_hv_nmos w=2.5u l=20u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u

* sink reference
* the idis diode is a replica of one sink leg with its switch and cascode, so the x6 holds at any drain voltage
xm8 reference IDIS VSS VSS sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm9 reference_side VDDD reference VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm10 IDIS ncasc reference_side VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* without vddd the replica switch opens and idis would rise to vdd, so a copy on ncasc keeps the leg closed
xm31 reference_side ncasc reference VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* vc clamp while vddd is off
* with both switches open the source would charge vc to vdd; the gate on vddd keeps it off in operation
xm32 VSS VDDD vc vc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* discharge sink, x6
* long units for about 1 % matching, the sink ratio sets the period directly
* 10 um wide for a vdsat of 0.154 v at fast_hot (0.173 v at 5 um), which with the cascode's 0.131 v fits under vl
xm11 sink IDIS VSS VSS sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm12 sink IDIS VSS VSS sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm13 sink IDIS VSS VSS sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm14 sink IDIS VSS VSS sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm15 sink IDIS VSS VSS sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm16 sink IDIS VSS VSS sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* steering below the cascodes
* switches sit behind the cascodes, so their gate edges do not couple straight into vc
xm17 vc_side discharge sink VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm18 dummy_side charge sink VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm19 vc ncasc vc_side VSS sg13_hv_nmos w=24u l=1u ng=1 as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm20 dummy ncasc dummy_side VSS sg13_hv_nmos w=24u l=1u ng=1 as=6.96p ad=6.96p ps=48.58u pd=48.58u

* dummy load
* the dummy leg draws the sink's 0.6 ua from vddd, not vdd, which saves 0.2 uw at 1.8 v
* a grounded gate keeps the dummy within a few tens of mv of vddd, because a diode there left the
* cascode only 6 mv of headroom at 1.08 v and -25 c
xm21 dummy VSS VDDD VDDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* sink cascode bias
* wide cascodes and a long diode leave about 0.2 v on the sink legs; the diode's width shares the
* headroom under vl between the legs and the cascode at fast_hot, 26 to 30 mv each
xm22 ncasc ICHG VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm23 ncasc ncasc VSS VSS sg13_hv_nmos w=0.46u l=20u ng=1 as=0.1334p ad=0.1334p ps=1.5u pd=1.5u
* 0.2 pF holds ncasc while the cascode sources swing at each handover, which pulled it down 17 mV for 0.1 us
xc3 ncasc VSS cap_cmim w=12u l=12u

* comparators
xhigh VDD VDDD VSS vc VH reset ITAILH ILOADH comparator
xlow VDD VDDD VSS VL vc set ITAILL ILOADL comparator

* reference-ready hold
* while unready is high, set is masked and q is held low, so the capacitor sits discharged and out stays low
* vh above about 0.4 v lets a 45 nA copy of the sink reference discharge unready, which takes a few microseconds
* and gives vh time to reach its window before the first edge
* the cap (500 fF) makes unready follow a vddd ramp at once, because the weak pull-up alone lags the latch
xm28 unready VH release VSS sg13_hv_nmos w=40u l=0.5u ng=1 as=11.6p ad=11.6p ps=80.58u pd=80.58u
* 0.45 of a sink leg: at 0.6 of one the first edge came at vh = 0.49 v at fast_hot with the 10 um legs
xm34 release IDIS VSS VSS sg13_hv_nmos w=4.5u l=20u ng=1 as=1.305p ad=1.305p ps=9.58u pd=9.58u
xm29 unready VSS VDDD VDDD sg13_hv_pmos w=0.3u l=100u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xc2 VDDD unready cap_cmim w=18u l=18u
xm30 set unready VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm33 Q unready VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* latch, set wins and means charge
xlatch VDDD VSS set reset Q qb srlatch

* switch drivers
* strong drivers give fast switch edges, so the handover time hardly moves with vddd
xm24 discharge Q VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm25 discharge Q VDDD VDDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm26 charge qb VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xm27 charge qb VDDD VDDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* wire loads
xcw1 vc VSS cparasitic c=20f
xcw2 VH VSS cparasitic c=20f
xcw3 VL VSS cparasitic c=20f
xcw4 ICHG VSS cparasitic c=5f
xcw5 IDIS VSS cparasitic c=10f
xcw6 pcasc VSS cparasitic c=3f
xcw7 ncasc VSS cparasitic c=5f
xcw8 sink VSS cparasitic c=5f
xcw9 set VSS cparasitic c=3f
xcw10 reset VSS cparasitic c=3f
xcw11 Q VSS cparasitic c=5f
xcw12 qb VSS cparasitic c=3f
xcw13 discharge VSS cparasitic c=3f
xcw14 charge VSS cparasitic c=3f
xcw15 unready VSS cparasitic c=3f

.ends relaxosc
