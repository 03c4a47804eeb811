User guide
==========

The procedures, their options and the gallery cells are described in the README. This guide covers the checks that you run on what the tiler has built.

Centroid check
--------------

The centroid check reads a built layout and shows that the units of every matched device share one centroid. Run it on the gallery cells with ``make check-centroid``, or on your own cells with::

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

The figures for gallery_pair agree with a hand calculation from the drawn grid, which ``tests/centroid.tcl`` repeats.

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
- Electrical matching. The mirror ratio and the pair offset come from the benches.

The check refuses four layouts outright, because it cannot place their units: arrayed uses, units nested below the first level of the cell, a leaf that holds more than one device, and a device drawn in the cell itself outside any unit. It also refuses a cell whose name holds characters other than letters, digits and _, which the tiler never makes. It also treats every device that shares a drain, gate or source net as part of one group, which suits one primitive for each cell. A block cell that holds several primitives must be checked one primitive at a time. Two cases that this grouping gets wrong are kept in the tests as listed misses in ``signoff/pending``: two centred pairs in one cell that share their source fail as one group of four (``buttile:test:centroid_two_pairs_shared``), and so does a pair with an extra unit at each end whose drain and source sit on the pair's drains (``buttile:test:centroid_off_ends``).
