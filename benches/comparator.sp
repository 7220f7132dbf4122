azotick comparator delays at both thresholds, in the running oscillator
.include benches/fixture.sp

.tran 50n 150u
.control
save v(xdut.xosc.vc) v(xdut.vh) v(xdut.vl) v(xdut.xosc.set) v(xdut.xosc.reset) v(vddd)
run
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
meas tran vh_settled find v(xdut.vh) at=110u
meas tran cross_high when v(xdut.xosc.vc)=v(xdut.vh) rise=1 td=110u
meas tran trip_high when v(xdut.xosc.reset)=$&half rise=1 td=$&cross_high
meas tran cross_low when v(xdut.xosc.vc)=v(xdut.vl) fall=1 td=110u
meas tran trip_low when v(xdut.xosc.set)=$&half rise=1 td=$&cross_low
if ( vh_settled gt 0.5 and vh_settled lt 0.7 )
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
