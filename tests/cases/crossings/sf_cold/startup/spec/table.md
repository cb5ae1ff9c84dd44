| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| beta-multiplier bias from a supply ramp to 95% of its final current, transistors | at most 10 |  | us |  |  |  | not measured |
