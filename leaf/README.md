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
| res_unit | resistor | sky130_fd_pr__res_xhigh_po_2p85, L 2.17, about 1.6 kohm | 3.06 x 6.73 | R0 (bottom), R1 (top) |
| mim_unit | capacitor | sky130_fd_pr__cap_mim_m3_1, W 30 L 30 | 30.84 x 30.84 | T (metal4), B (metal3) |
| mim_dummy | capacitor dummy | as mim_unit, top plate tied to the bottom plate through via3 | 30.84 x 30.84 | B (metal3) |
| ptap_ring | ring tile | p+ tap, diffusion, li and metal1 to every edge | 1 x 1 | T |
| ntap_ring | ring tile | n+ tap in n-well, diffusion, li and metal1 to every edge | 1 x 1 | T |

## Unit size

Every transistor unit is one finger of W 2 um and L 1 um. The length is nearly three times the 0.35 um minimum, so threshold roll-off and output conductance stay small and the mirror ratio does not depend on drain voltage much. The width keeps the unit clear of narrow-width threshold shifts while it still fits a 2.4 um pitch. With 2 um² of gate, one unit has a threshold sigma of about 3.9 mV (the kit's A_vt of 5.46 mV um for nfet_01v8_lvt), and a matched device of n units has 1/sqrt(n) of that. The 1:4 gallery mirror runs each unit at 5 uA. One ngspice operating point of a diode-connected nfet unit at 5 uA (libs.tech/combined models, tt, 27 degC) gave Vgs 0.613 V against Vth 0.489 V, so the unit sits in moderate inversion at about 0.12 V of overdrive.

## Drawing rules

The gate contact is placed 0.25 um above the diffusion, because the pfet's poly contact must clear p+ diffusion by 0.235 um. Each pin is a metal1 strap from the cell's bottom edge, where the tiler extends it into the routing channel below the row. The units carry no taps of their own, so a unit alone fails Magic's tap rules. A row of tap, dummy, unit, dummy and tap is clean in Magic's full rule deck, and the tiler always builds rows of that form.

## Resistor unit

The string's half unit is one res_xhigh_po of the kit's 2.85 um width, with a body of 2.01 um between two heads of 2.16 um. Magic extracts it as `sky130_fd_pr__res_xhigh_po_2p85` with l 2.17 (the body plus 0.16 um) and writes no w for that model, so the leaf gives w 2.85 for the tiler's netlist. One ngspice operating point on libs.tech/combined at tt and 27 degC gave 1600.4 ohm at 1 uA.

The width was chosen for matching at a row length that still fits the divider. The figures below are worked from the formulas of the kit's res_xhigh_po model (its mismatch term and its head resistance of 188.2/(Weff + 1.41) ohm at each end, with Weff = W - 0.056 um), not simulated. At 2.85 um the model's mismatch term of 4.64e-2/sqrt(W L) gives each half unit a sigma of about 1.9 %, and the heads carry 5.6 % of the resistance. At 1.41 um the sigma doubles to 3.8 % and the heads carry 8.5 %, and narrower widths add the model's current-crowding term. At 5.73 um the sigma halves again, but the row of 66 units grows from 202 um to 392 um. The pitch of 3.06 um is the 0.21 um poly.2 spacing between abutted bodies, and both metal1 pins keep 0.3 um from the side edges. The tap diffusion of a ring must stay 0.48 um from the resistor (poly.9), which the string's ring clears with room to spare.

## MIM unit

The unit is a 30 um by 30 um capm, the largest cap_mim_m3_1 of the kit, on a pitch of 30.84 um (the capm plus the 0.84 um capm spacing). The bottom plate is a metal3 sheet over the whole cell, so abutted units share one sheet. The top plate leaves the unit as a 1 um metal4 stub at the middle of the bottom edge. Keep every other metal4 at least 0.4 um from a top plate, because the plate is wider than 3 um (met4.5b). The dummy ties its top plate to its own bottom plate through via3 at the right edge. Never mirror a dummy so that its right side faces another dummy's right side, because their via3 contacts would then break via3 spacing. The tiler never mirrors a cell.

Magic's extraction counts the metal4 top plate over the metal3 sheet as wiring capacitance in parallel with each device. `signoff extract signoff/tiles.toml gallery_cout` on this release gives 4,476 fF between the two plates beside the 56 devices, 80 fF a unit or 4.4 % of the 101.8 pF that the devices give (one ngspice AC run of a unit on libs.tech/combined at tt gave 1.818 pF). Keep it in mind when a bench on the extracted netlist depends on the exact capacitance.

## Ring tiles

A ring tile is a 1 um square of tap diffusion with one contact, covered by li and metal1 to every edge, so that abutted tiles form one continuous loop of diffusion, li and metal1. The n-well of ntap_ring reaches only the tile's edges. The ring procedure paints the well 0.2 um beyond both sides of the loop, or over the whole inside when the cell within holds a well of its own.
