JORDAC kick: the OTA's start-up detector from the dead state and while running

.include ../cells/jordac_ota.spice
.include ../cells/jordac_bias.spice

* SUPPLY AND BIAS
* Each OTA has its own bias, since two sets of terminations on one bias would halve its current.
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VCM vcm 0 {vcm}
XBIAS ibn ibp vdd 0 jordac_bias
XBIASF ibnf ibpf vdd 0 jordac_bias

* OTA IN ITS RESET LOOP
* Each output returns to the opposite input through about 100 kohm and CF, and the array's
* plates hang on VCM, as in the core in reset. The transient starts from the dead state.
XOTA inp inn outp outn vcm ibn ibp vdd 0 jordac_ota
RFBP outn inp 100k
CFBP outn inp 2p
RFBN outp inn 100k
CFBN outp inn 2p
CARRP inp vcm 3.4p
CARRN inn vcm 3.4p
CLOADP outp 0 4p
CLOADN outn 0 4p
.ic v(inp)=0 v(inn)=0 v(outp)=0 v(outn)=0

* OTA WITH ITS OUTPUTS FORCED
* Both outputs ramp together from 1.2 V to 0 V and back with the inputs on VCM, slowly against the
* detector. Only the output common mode reaches the detector, so this finds its trip while running
* and its release, in volts of common mode. The ramp starts above the release, where the detector
* has one state, and a transient keeps the hysteresis that a DC sweep would lose.
XOTAF vcm vcm outpf outnf vcm ibnf ibpf vdd 0 jordac_ota
VOUTF outpf 0 PWL(0 1.2 30u 1.2 130u 0 230u 1.2)
VTIE outnf outpf 0

.control
set num_threads=1
tran 10n 230u
let cm = (v(outp) + v(outn))/2

* FROM THE DEAD STATE
* The operating point holds VG and the outputs at 0 V, then the loop is let go at t = 0.
meas tran kick_dead FIND v(xota.kick) AT=0
meas tran start_at WHEN cm=0.75 RISE=LAST
meas tran cm_running FIND cm AT=30u
meas tran kick_running MAX v(xota.kick) FROM=20u TO=30u
let start_us = 1e6*start_at
let kick_running_mv = 1000*kick_running
let dead_margin_v = kick_dead - 0.3
let running_kick_margin_v = 0.3 - kick_running

* TRIP AND RELEASE
meas tran cm_trip FIND v(outpf) WHEN v(xotaf.kick)=0.3 RISE=1 FROM=30u
meas tran cm_release FIND v(outpf) WHEN v(xotaf.kick)=0.3 FALL=1 FROM=130u
let running_margin_mv = 1000*(cm_running - cm_trip)

print kick_dead dead_margin_v start_us cm_running kick_running_mv running_kick_margin_v
print cm_trip cm_release running_margin_mv
rusage all
.endc
.end
