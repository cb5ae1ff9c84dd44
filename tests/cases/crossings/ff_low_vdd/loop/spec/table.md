| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop of the OTA with array, feedback capacitors and load, transistors | at least 55 | 76.534 | deg | ff_low_vdd | 76.534 | 76.534 | met on the schematic |
| common-mode loop of the OTA with its load, transistors | at least 55 | 77.431 | deg | ff_low_vdd | 77.431 | 77.431 | met on the schematic |
