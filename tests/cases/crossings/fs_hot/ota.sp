JORDAC OTA block bench
.end
