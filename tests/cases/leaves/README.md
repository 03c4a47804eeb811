# Damaged leaf cells

Each file is leaf/nfet_unit.mag with one fault, written for the parameter tests.

| file | fault |
|---|---|
| broken_unit.mag | cut off after its first 600 bytes |
| sizeless_unit.mag | no buttile_size property |
| zerowidth_unit.mag | buttile_w is 0 |
| negativelength_unit.mag | buttile_l is -1 |
| gateless_unit.mag | no G label |
| orphan_unit.mag | its dummy names a leaf that does not exist |
