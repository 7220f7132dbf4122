azotick loop gain of one error amplifier, whole circuit at its operating point
.include benches/fixture.sp

* the latch in its charging state, to keep the operating point off its balance
.nodeset v(xdut.xosc.vc)=0.45 v(xdut.q)={vddd} v(xdut.xosc.qb)=0
.end
