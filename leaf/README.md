# Leaf cells

The leaf cells were drawn in Magic on the sky130A tech file and are committed as sources. The tiler reads each cell's size, role and device from its `buttile_*` properties and the position of each pin from its metal1 label, so a new leaf needs nothing more than these.

| cell | role | device | size (um) | pins |
|---|---|---|---|---|
| nfet_unit | unit | sky130_fd_pr__nfet_01v8_lvt, W 2 L 1 | 2.4 x 3.2 | S, G, D |
| pfet_unit | unit | sky130_fd_pr__pfet_01v8_lvt, W 2 L 1 | 2.4 x 3.2 | S, G, D |
| nfet_dummy | dummy | as nfet_unit, gate, source and drain tied in li | 2.4 x 3.2 | T |
| pfet_dummy | dummy | as pfet_unit, gate, source and drain tied in li | 2.4 x 3.2 | T |
| ptap_unit | substrate tap | p+ tap | 0.8 x 3.2 | T |
| ntap_unit | well tap | n+ tap in n-well | 0.8 x 3.2 | T |

## Unit size

Every transistor unit is one finger of W 2 um and L 1 um. The length is nearly three times the 0.35 um minimum, so threshold roll-off and output conductance stay small and the mirror ratio does not depend on drain voltage much. The width keeps the unit clear of narrow-width threshold shifts while it still fits a 2.4 um pitch. With 2 um² of gate, one unit has a threshold sigma of about 3.9 mV (the kit's A_vt of 5.46 mV um for nfet_01v8_lvt), and a matched device of n units has 1/sqrt(n) of that. The 1:4 gallery mirror runs each unit at 5 uA. One ngspice operating point of a diode-connected nfet unit at 5 uA (libs.tech/combined models, tt, 27 degC) gave Vgs 0.613 V against Vth 0.489 V, so the unit sits in moderate inversion at about 0.12 V of overdrive.

## Drawing rules

The gate contact is placed 0.25 um above the diffusion, because the pfet's poly contact must clear p+ diffusion by 0.235 um. Each pin is a metal1 strap from the cell's bottom edge, where the tiler extends it into the routing channel below the row. The units carry no taps of their own, so a unit alone fails Magic's tap rules. A row of tap, dummy, unit, dummy and tap is clean in Magic's full rule deck, and the tiler always builds rows of that form.
