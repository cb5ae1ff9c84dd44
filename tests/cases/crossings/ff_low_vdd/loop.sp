JORDAC loop gain of the OTA with feedback network, array, element cells and load
.end
