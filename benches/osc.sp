azotick whole circuit from the core's operating point, OUT, thresholds and comparator outputs for the settled period
.include benches/fixture.sp
.param tstop=66u

* steps up to 200 ns on the ramps; edges still take steps under 1 ns, and the period moves by 3 ppm against 50 ns
.tran 200n {tstop}

* the held operating point has never converged by plain newton steps, only by gmin stepping, so it starts there
.options noopiter
.control
save v(out) v(xdut.vh) v(xdut.vl) v(xdut.xosc.vc) v(xdut.xosc.reset) v(xdut.xosc.set) v(xdut.xosc.dummy_side)
run
meas tran vh_start find v(xdut.vh) at=1u
if ( vh_start gt 0.5 and vh_start lt 0.7 )
  wrdata out.txt v(out) v(xdut.vh) v(xdut.vl) v(xdut.xosc.vc) v(xdut.xosc.reset) v(xdut.xosc.set) v(xdut.xosc.dummy_side)
else
  echo "vh outside its window of 0.5 to 0.7 v, so no figure is given"
end
.endc
.end
