azotick comparator delays at both thresholds, in the running oscillator after its first period
.include benches/fixture.sp

.tran 50n 50u
.control
save v(out) v(xdut.xosc.vc) v(xdut.vh) v(xdut.vl) v(xdut.xosc.set) v(xdut.xosc.reset) v(vddd)
run
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
meas tran vh_start find v(xdut.vh) at=1u
meas tran settled when v(out)=$&half rise=2
meas tran cross_high when v(xdut.xosc.vc)=v(xdut.vh) rise=1 td=$&settled
meas tran trip_high when v(xdut.xosc.reset)=$&half rise=1 td=$&cross_high
meas tran cross_low when v(xdut.xosc.vc)=v(xdut.vl) fall=1 td=$&settled
meas tran trip_low when v(xdut.xosc.set)=$&half rise=1 td=$&cross_low
if ( vh_start gt 0.5 and vh_start lt 0.7 )
  let high_ns = 1e9 * (trip_high - cross_high)
  let low_ns = 1e9 * (trip_low - cross_low)
  echo "# delay at vh $&high_ns ns, at vl $&low_ns ns"
  let delay_ns = high_ns
  if ( low_ns gt high_ns )
    let delay_ns = low_ns
  end
  echo "delay_ns = $&delay_ns"
else
  echo "vh outside its window of 0.5 to 0.7 v, so no figure is given"
end
.endc
.end
