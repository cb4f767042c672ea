Drawn row
=========

The row is drawn by ``layout/row.py`` under the kit's logic rules from the devices in ``ip/``.
Its 16 cells are mirrored in pairs at a 2.9 um pitch, each group of four cells is followed by its
``sldrv``, and ``slctl`` is placed at the row end. Every block rises on Metal2 stubs to one
channel of horizontal tracks above the devices, which the whole row shares. The word line runs
on Metal3 under the cells.

.. figure:: row-layout.png
   :width: 100%

   The whole row, with the Metal4 shield over the cells hidden.

.. figure:: row-group.png
   :width: 70%

   The first group, four cells and their source-line driver.

``python3 doc/plot_row_layout.py`` draws both pictures from ``build/gds/row.gds`` after
``make layout``.

Dimensions
----------

Sizes include the edge margins that ``layout/row.py`` keeps around each block.

.. list-table::
   :header-rows: 1

   * - part
     - width (um)
     - height (um)
   * - ``bitcell``
     - 2.90
     - 12.69
   * - ``sldrv``
     - 12.15
     - 12.69
   * - ``slctl``
     - 45.26
     - 16.59
   * - group (four cells and their driver)
     - 23.75
     - 12.69
   * - row
     - 140.26
     - 16.59

The previous drawing was 145.65 x 24.24 um. ``slctl`` sets the row's height, because its pMOS
are folded above the channel. Its 15 own nets now take the channel places that the row-wide
tracks leave free once they end at the last driver, on Metal1 and Metal3, so that none is
placed above the channel and the pMOS tier starts right above it. No track of ``slctl`` runs
beside MK's Metal3 or under it. To bring the row down to the cells' 12.69 um, the pMOS tier
would have to sit beside the nMOS, which makes ``slctl`` nearly twice as wide and lengthens MK
and HD.

Bitlines
--------

A mirrored pair puts two columns' bitlines on either side of the shared cell edge (BLB0 and
BLB1, BL1 and BL2). Each bitline therefore runs over the inside of its cell, 0.725 um from the
cell edge and midway between the edge and the SL stub. A Metal1 strap under the diffusion brings
the pass-gate contact over to it. A grounded Metal2 line on every cell edge, tied to the VSS
track, separates the two columns. The substrate tie is placed on that edge and the word-line
contact under the SL contact, which clears the inside of the cell for the bitlines.

The figures below are Magic's wiring capacitance of one row (``signoff extract
signoff/row.toml row``), as printed by ``python3 layout/coupling.py
build/extracted/row.spice``. "Before" is the drawing of commit b622268, and "after" is the
drawing committed with this note. The pass-gate junction is part of the device, so it is not
counted here.

.. list-table::
   :header-rows: 1

   * - figure, a row
     - before
     - after
   * - bitline to another column's bitline
     - 1.724 fF (0 beside a driver or the row's end)
     - 0.115 fF (0 beside a driver or the row's end)
   * - bitline total
     - 2.74 to 3.17 fF beside another column, 1.41 to 1.67 fF elsewhere
     - 2.51 to 2.63 fF
   * - largest share of another column in a bitline's total
     - 62.8 % (BL1)
     - 4.4 % (BLB0)
   * - BL to BLB of the same cell
     - 0.086 fF
     - 0.174 fF
   * - bitline to its source line
     - 0.33 fF
     - 0.61 fF, alike on BL and BLB

A shield on the cell edge at the minimum space from the bitlines cut the coupling to 0.045 fF
but added 1.7 fF a row to each bitline, so the lines were moved into the cell instead (see the
note "Bitline shield at the minimum space").

Other loads
-----------

From the same extractions:

.. list-table::
   :header-rows: 1

   * - net
     - before (fF)
     - after (fF)
   * - all wiring
     - 437.0
     - 401.9
   * - WL
     - 28.9
     - 28.0
   * - MK
     - 55.0
     - 51.3
   * - HD
     - 43.1
     - 41.6
   * - SEL
     - 35.7
     - 27.5
   * - MKOK
     - 20.4
     - 14.2
   * - SL0
     - 16.3
     - 16.9

HD is still above its 30 fF target. Most of it is the Metal5 track along the row and its
stubs in ``slctl``, which is why the target is listed as open.

Checks
------

``signoff run signoff/row.toml`` holds the row's DRC, LVS, extraction and ``row_idle``, and
applies the layout fault (the source-line strap across a driver, caught by LVS). ``make rules``
measures LU.b and the wide-line spacing on the built row.
