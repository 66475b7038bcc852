dropout at 20 mA, vin bisected
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

vsupply vsrc 0 dc {vdd}
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg moire_rail
iload vout 0 20m

.control
save v(vin) v(vout)

* the supply is bisected in operating points, since at the fast cold corners every point of a dc sweep
* falls back to the pseudo-transient and 251 points ran for more than 9 minutes
alter @vsupply[dc] = 1.95
op
let limit = 0.99 * v(vout)
set limit = "$&limit"
let vin_now = v(vin)
set in_high = "$&vin_now"

* ten halvings of 1.45 to 1.95 V leave the supply within 0.5 mV, and a bracket with no
* point below the limit leaves in_low unset, so the bench then gives no figure
set low = 1.45
set high = 1.95
repeat 10
  let halfway = ($low + $high) / 2
  set middle = "$&halfway"
  alter @vsupply[dc] = $middle
  op
  let vin_now = v(vin)
  if v(vout) < $limit
    set low = "$middle"
    set in_low = "$&vin_now"
  else
    set high = "$middle"
    set in_high = "$&vin_now"
  end
end
let dropout = 1000 * (($in_low + $in_high) / 2 - $limit)
echo "dropout_mv = $&dropout"
.endc
.end
