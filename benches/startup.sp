azotick start-up from a 10 us ramp of both supplies
.include benches/fixture.sp

.tran 50n 150u
.control
save v(out) v(xdut.vh) v(xdut.xcore.xptat.top1) v(xdut.xcore.xptat.base8)
run
let dvbe = v(xdut.xcore.xptat.top1) - v(xdut.xcore.xptat.base8)
meas tran vh_end find v(xdut.vh) at=149u
if ( vh_end gt 0.5 and vh_end lt 0.7 )
  wrdata startup.txt dvbe v(xdut.vh) v(out)
else
  echo "vh outside its window of 0.5 to 0.7 v at the end, so no figure is given"
end
.endc
.end
