azotick whole circuit from power-up, whole periods of OUT after 110 us
.include benches/fixture.sp
* 150 us holds two periods after 110 us at slow_cold, -25 c
.param tstop=150u

.tran 50n {tstop}
.control
save v(out) v(xdut.vh)
run
* vh carries about 2 mv of comparator kickback, so its drift is judged on 10 us means
let tend = time[length(time) - 1]
let tlate = tend - 10e-6
meas tran vh_settled find v(xdut.vh) at=110u
meas tran vh_early avg v(xdut.vh) from=110u to=120u
meas tran vh_late avg v(xdut.vh) from=$&tlate to=$&tend
let drift = abs(vh_late - vh_early)
if ( vh_settled gt 0.5 and vh_settled lt 0.7 and drift lt 2m )
  wrdata out.txt v(out)
else
  echo "vh outside its window of 0.5 to 0.7 v or still moving, so no figure is given"
end
.endc
.end
