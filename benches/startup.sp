azotick start-up from a 10 us ramp of both supplies, vddd_delay after VDD (before it when negative)
.include benches/sensor.sp
.param vddd_delay=0 tstop=150u
.param vdd_start={max(0, -vddd_delay)} vddd_start={max(0, vddd_delay)}

vsupply supply 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
rsupply supply vdd 10
vdigital vddd 0 pwl(0 0 {vddd_start} 0 {vddd_start + 10u} {vddd})
vload vddload 0 pwl(0 0 {vddd_start} 0 {vddd_start + 10u} {vddd})

.tran 50n {tstop + abs(vddd_delay)}
.control
save v(out) v(xdut.vh) v(xdut.xcore.xptat.top1) v(xdut.xcore.xptat.base8)
run
let dvbe = v(xdut.xcore.xptat.top1) - v(xdut.xcore.xptat.base8)
let tend = time[length(time) - 1] - 1e-6
meas tran vh_end find v(xdut.vh) at=$&tend
if ( vh_end gt 0.5 and vh_end lt 0.7 )
  wrdata startup.txt dvbe v(xdut.vh) v(out)
else
  echo "vh outside its window of 0.5 to 0.7 v at the end, so no figure is given"
end
.endc
.end
