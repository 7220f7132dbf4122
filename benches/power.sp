azotick mean power of both supplies over one whole period after 110 us
.include benches/fixture.sp

.tran 50n 150u
.control
save v(out) v(xdut.vh) v(supply) v(vddd) i(vsupply) i(vdigital)
run
let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
let drawn = -(i(vsupply) * v(supply) + i(vdigital) * v(vddd))
meas tran vh_settled find v(xdut.vh) at=110u
meas tran first when v(out)=$&half fall=1 td=110u
meas tran second when v(out)=$&half fall=2 td=110u
meas tran power avg drawn from=$&first to=$&second
if ( vh_settled gt 0.5 and vh_settled lt 0.7 )
  let power_uw = 1e6 * power
  echo "power_uw = $&power_uw"
else
  echo "vh outside its window of 0.5 to 0.7 v, so no figure is given"
end
.endc
.end
