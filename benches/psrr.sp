supply rejection, iload param
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.param iload=10m

vsupply vsrc 0 dc {vdd} ac 1
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg moire_rail
iload vout 0 {iload}
* a start for Newton beside the regulating state; without it each operating point falls to the
* pseudo-transient, which takes four times as long and ends a few uV from the dc solution
.nodeset v(vout)=1.5

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
ac dec 20 100 100meg
let rejection = db(v(vin)) - db(v(vout))
meas ac psrr_1mhz_db find rejection at=1meg
meas ac psrr_10khz_db find rejection at=10k
meas ac psrr_min_db min rejection from=100 to=100meg
wrdata psrr.dat rejection
.endc
.end
