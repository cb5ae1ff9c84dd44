JORDAC kick: trip point of the OTA's start-up path against the CMFB tail split

.include ../cells/jordac_ota.spice
.include ../cells/jordac_bias.spice

* SUPPLY AND BIAS
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VCM vcm 0 {vcm}
XBIAS ibn ibp vdd 0 jordac_bias

* OTA WITH ITS OUTPUTS FORCED
* Both outputs are swept together from 0 V to VCM, which moves the CMFB pair from all of its tail
* on the reference side to the running split. The inputs sit on VCM.
XOTA vcm vcm outp outn vcm ibn ibp vdd 0 jordac_ota
VOUT outp 0 {vcm}
VTIE outn outp 0

.control
set num_threads=1
save all @m.xota.xmcmref.msky130_fd_pr__nfet_01v8_lvt[id] @m.xota.xmcmsense.msky130_fd_pr__nfet_01v8_lvt[id]
dc VOUT 0 0.8 5m
let reference = @m.xota.xmcmref.msky130_fd_pr__nfet_01v8_lvt[id]
let sense = @m.xota.xmcmsense.msky130_fd_pr__nfet_01v8_lvt[id]
let share = reference/(reference + sense)
let kick = v(xota.kick)

* Share of the CMFB tail on the reference side when KICK reaches 0.3 V, and running at VCM
meas dc trip_share FIND share WHEN kick=0.3 CROSS=1
meas dc running_share FIND share AT=0.795
meas dc running_kick FIND kick AT=0.795
let kick_margin = trip_share - running_share
print trip_share running_share kick_margin running_kick
rusage all
.endc
.end
