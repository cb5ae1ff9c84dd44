JORDAC two-phase clock generator at 1 MHz
.end
