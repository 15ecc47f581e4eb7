| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop phase margin, worst of minimum, middle and maximum gain | at least 55 | 74.715 | deg | loop_ss_high_hot | 74.715 | 74.715 | met on the schematic |
| common-mode loop phase margin, worst of minimum, middle and maximum gain | at least 55 | 63.37 | deg | loop_ss_high_hot | 63.37 | 63.37 | met on the schematic |
| offset loop, broken at the injector's driven gate, worst of minimum, middle and maximum gain | at least 55 | 85.308 | deg | loop_ss_high_hot | 85.308 | 85.308 | met on the schematic |
| converter's follower at Y and current clamp, worst at the lowest and highest code | at least 55 | 58.2 | deg | loop_ss_high_hot | 58.2 | 58.2 | met on the schematic |
