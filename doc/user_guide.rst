User guide
==========

The procedures, their options and the gallery cells are described in the README. This guide covers the checks that you run on what the tiler has built.

Centroid check
--------------

The centroid check reads a built layout and shows that the units of every matched device share one centroid, and that every guard ring is one closed loop. Run it on the gallery cells with ``make check-centroid``, or on your own cells with::

    tclsh tools/centroid.tcl build/mag/my_pair.mag build/mag/my_mirror.mag

The check reads the placement of each unit from the ``use`` lines of the .mag file and never from the tiler's own placement list. Magic then extracts the cell hierarchically in ``build/centroid/CELL/``. The nets on each unit's device terminals tell which device the unit belongs to, and the unit stands at the centre of its device (the gate of a transistor), carried through the use's transform. A flipped or rotated unit is therefore placed where its device really is, even when the device is not centred in the leaf. The leaf cells are found in ``leaf/``, and ``-leaf FOLDER`` adds another folder. ``-work FOLDER`` moves the extraction out of ``build/centroid``.

The rules are these:

- A unit is a subcell instance whose device has at least two distinct terminal nets. A device with every terminal on one net is a dummy and is counted but not judged. A unit leaf must hold exactly one device.
- Units with the same model, W and L, gate, drain and source (in either order) and bulk form one device.
- Devices that share a drain, gate or source net form one matched group. The two sides of a pair share the source, and the branches of a mirror share the gate.
- A group holds when every two of its centroids differ by less than 0.005 um, the sky130A manufacturing grid, in x and in y. Positions are kept in whole units of 0.00025 um, so no rounding can hide a difference, whatever the magscale of the file.
- Two units whose devices overlap are one device in silicon, and the cell fails.

For each cell the check prints every device with its unit count and centroid in um, then a verdict for each group and for the cell. It exits with 1 when any cell fails or gives no proof.

.. list-table::
   :header-rows: 1
   :widths: 15 60

   * - Verdict
     - Meaning
   * - pass
     - Every group has at least two devices, and their centroids agree.
   * - FAIL
     - Two centroids of a group differ by 0.005 um or more. The line gives the difference in x and y.
   * - no proof
     - A group holds a single device, so there is nothing to match. This is never counted as a pass.
   * - FAIL (input)
     - The layout is missing, empty, cut short or holds a line that the check cannot read, Magic fails, a use and the extraction do not match one to one, two units overlap, or the cell has no units. The line says which.

The gallery cells give these centroids (``make check-centroid`` on this release):

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 20

   * - Cell
     - Devices
     - Centroid (um)
     - Verdict
   * - gallery_pair
     - da and db, 4 units each
     - 8.0, 12.8
     - pass
   * - gallery_mirror
     - in (2 units) and out (8 units)
     - 9.2, 10.1
     - pass
   * - gallery_mirror_p
     - in (2 units) and out (8 units)
     - 9.2, 10.1
     - pass
   * - gallery_string
     - 32 segments of 2 half units each
     - 100.98, 30.865
     - pass
   * - gallery_mim
     - a and b, 2 units each
     - 61.68, 78.68
     - pass
   * - gallery_pair_ring
     - da and db, 4 units each, and a ring of 98 tiles around a 23 by 24 um hole
     - 8.0, 12.8
     - pass

The figures for gallery_pair agree with a hand calculation from the drawn grid, which ``tests/centroid.tcl`` repeats. gallery_cout is not checked, because it holds one capacitor and a single device has nothing to match.

Strings, capacitors, nested cells and rings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check reads cells at any depth. When a use holds further uses, the check follows it down and combines its transform with every transform above it, so a unit inside a cell that a ring cell holds stands where its device really is. Each subcell is read from the folder named on its use line, then from the folder of the cell that uses it, then from ``leaf/`` and the ``-leaf`` folders, and Magic is made to load the same files. A cell name that two files would supply is refused, and so is a cell that holds itself.

Two resistor units are one device in series when their ends meet on a net that touches nothing else and is not a port of the cell or of any cell in between. This is how the check recognises a segment of the tapped string. Every segment shares a tap with its neighbour, so all segments form one group, and their centroids must coincide at the centre of the string. A net that you declare as a port, or that reaches a third terminal, never joins two units, so a string of one unit per segment fails.

A capacitor is named by its top plate, then its bottom plate, and a unit with both plates on one net is a dummy. The capacitors of a MIM array share the bottom plate, so they form one group.

A use of a leaf whose properties hold ``buttile_role ring`` is a ring tile. Its tap diffusion (psubdiff, nsubdiff and their contacts) is placed at every level. Two tiles join where they share an edge, and tiles that touch only at a corner do not. Every piece of ring diffusion must be one closed loop with exactly one hole. For each ring the check prints the number of tiles and the outer size and position, and for a closed ring the size and area of the hole. The comparison is exact on the 0.00025 um grid, so a gap of one 0.005 um step opens a ring. A cell with a closed ring and no units passes on its rings, and a cell with neither fails.

.. list-table::
   :header-rows: 1
   :widths: 25 50

   * - Ring line
     - Meaning
   * - closed
     - One piece of diffusion around exactly one hole.
   * - FAIL open, no hole
     - The ring has a gap, or two tiles touch only at a corner.
   * - FAIL N holes, more than one
     - The tiles enclose more than one field.

What the check proves
~~~~~~~~~~~~~~~~~~~~~

A pass proves that the units of every device in a group are placed so that their mean position is the same. A gradient across the array that is linear in x and y (threshold, oxide thickness, sheet resistance or temperature) then shifts every device of the group by the same amount, and the matching error that it would cause cancels to first order.

What the check does not prove
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check judges placement alone. You must still rely on other checks for the following:

- Wiring. The tracks and straps that join the units have their own resistance and capacitance, and a source strap that carries a pair's tail current puts a different IR drop on each unit. None of that is symmetric because the units are. The benches on the extracted netlists in ``signoff/tiles.toml`` measure it.
- Gradients that are not linear. A quadratic gradient still leaves a residue in most common-centroid patterns. Dispersion, which spreads each device's units over the array, is not scored.
- The shape of each device. A unit counts as one point at the centre of its device's bounding box, so a device of irregular shape is placed by its box rather than by its area.
- Device sizes and wiring against the schematic. LVS compares those.
- Edge effects. The dummies and the row of dummies above and below the array are counted, not judged, and well-proximity effects near the n-well edge of a pfet array are not considered.
- Electrical matching. The mirror ratio, the pair offset and the string linearity come from the benches.
- A ring's contacts, its connection to its net and its spacing to the cell. The ring line proves only that the diffusion is closed. DRC and LVS cover the rest.

The check refuses layouts whose units it cannot place: arrayed uses, a leaf that holds more than one device, a device drawn in the cell itself outside any unit, a subcell that cannot be found, is empty, is garbled or holds itself, a ring tile with no diffusion, and a transform that is not a right-angle turn or mirror. It also refuses a cell whose name holds characters other than letters, digits and _, which the tiler never makes. It also treats every device that shares a drain, gate or source net as part of one group, which suits one primitive for each cell. A block cell that holds several primitives must be checked one primitive at a time. Two cases that this grouping gets wrong are kept in the tests as listed misses in ``signoff/pending``: two centred pairs in one cell that share their source fail as one group of four (``buttile:test:centroid_two_pairs_shared``), and so does a pair with an extra unit at each end whose drain and source sit on the pair's drains (``buttile:test:centroid_off_ends``).
