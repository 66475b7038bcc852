polarity of the compensation path: node a against vout through Cc, error amplifier and driver alone

vsupply vin 0 dc {vdd}

* bias cell from a 10 uA source as at the macro pin
ibias 0 nbias dc 10u
rbias nbias 0 1meg
cbias nbias 0 0.2p
xbias vin 0 nbias pbias ncas pcas bias

* the output drives the far end of Cc; the reference through its source resistance
vout vout 0 dc 1.5 ac 1
vref vrefsrc 0 dc 0.75
rref vrefsrc vref 10k

* a dc-only servo on fb holds node a where the regulation loop would, so that no loop is closed at ac
vtarget target 0 dc 0.6
efb fbdrive vref a target 0.1
lfb fbdrive fb 1e6
cfb fb 0 1

* amplifier in its settled state after wake-up, loaded by the driver and its diode
vboost boost 0 0
vboost_b boost_b 0 dc {vdd}
xamp vin 0 vref fb vout a nbias pbias ncas pcas boost boost_b error_amp
xdriver vin 0 a g ncas gate_driver

.control
save v(a) v(fb)
op
print v(a) v(fb)
ac lin 1 10meg 10meg
let phase = abs(180 / pi * cph(v(a)))
let gain = vm(a)
echo "cc_path_phase_deg = $&phase"
echo "cc_path_gain = $&gain"
.endc
.end
