gate driver alone: pass current against N times the diode current, N = 24, at 1.5 V and at equal drain voltages

.param iload=10m

vsupply vin 0 dc {vdd}

* bias cell from a 10 uA source as at the macro pin
ibias 0 nbias dc 10u
rbias nbias 0 1meg
cbias nbias 0 0.2p
xbias vin 0 nbias pbias ncas pcas bias

* driver input through the error amplifier's output resistance and node capacitance
va adrive 0 dc 0.6
ra adrive a 200k
ca a 0 1p

* the load current as a node voltage, for the sweep to match
vtarget target 0 dc {iload}

* the diode's current read on vdiode
vdiode vin vindiode 0
xdriver vindiode 0 a g ncas gate_driver

* next stage: the pass array on an output held at 1.5 V, fifteen slices and the one drawn in
* the sense slice, whose sense and replica devices and their cascodes are held off; the drawn
* slice's current is read on vdrawn
vload vout 0 dc 1.5
xslice1 vin g vout pass_slice
xslice2 vin g vout pass_slice
xslice3 vin g vout pass_slice
xslice4 vin g vout pass_slice
xslice5 vin g vout pass_slice
xslice6 vin g vout pass_slice
xslice7 vin g vout pass_slice
xslice8 vin g vout pass_slice
xslice9 vin g vout pass_slice
xslice10 vin g vout pass_slice
xslice11 vin g vout pass_slice
xslice12 vin g vout pass_slice
xslice13 vin g vout pass_slice
xslice14 vin g vout pass_slice
xslice15 vin g vout pass_slice
vdrawn voutdrawn vout 0
xsense vin g vin voutdrawn vout vin vout vout vin vout sense_slice

.control
set wr_singlescale
set wr_vecnames
save v(a) v(g) v(vout) v(target) i(vload) i(vdiode) i(vdrawn)

* the input is found on a sweep over the amplifier's output range, then held
dc va 0.2 1.4 2m
meas dc drive when i(vload)=v(target)
alter va dc = drive
set input = "$&drive"
op
let diode = 1e6 * i(vdiode)
echo "diode_ua = $&diode"
echo "driver_input_v = $input"
let array = i(vload)
let diode = i(vdiode)
wrdata driver_output.dat array diode

* the output then follows the pass gate, so that pass and diode see the same drain voltage
repeat 3
  let gate = v(g)
  alter vload dc = gate
  dc va 0.2 1.4 2m
  meas dc drive when i(vload)=v(target)
  alter va dc = drive
  op
end
let spread = 1000 * abs(v(vout) - v(g))
let pass = 1000 * i(vload)
echo "pass_ma = $&pass"
echo "drain_difference_mv = $&spread"

* the drawn slice (twelve fingers) against the drawn diode (eight) is the mirror as laid out;
* the schematic slices are single multi-finger instances, which the kit's model runs a few
* percent stronger than the same fingers drawn apart
let array = i(vload)
let drawn = i(vdrawn)
let diode = i(vdiode)
wrdata driver.dat array drawn diode
.endc
.end
