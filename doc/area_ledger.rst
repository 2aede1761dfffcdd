.. ==============================================================================
.. area_ledger.rst  Area of every block of the pulser tile
.. ==============================================================================

=================
Tile Area Ledger
=================

1. Budget
=========

The tile's stretch row allows 50,000 um2. Routing between blocks, the 2.0 um
and 2.5 um spacing between wells of different nets (hvnwell.8, hv.nwell.1)
and the keep-out around the HV blocks take an allowance of 20 %, so the
blocks themselves must fit in 40,000 um2. Sign-off holds the drawn cells to
that figure as the goal drawn_area_um2, and the bound is never raised.

A block is counted at its drawn area, the bounding box that sign-off reports
as CELL.area_um2, once it has a layout, and at an estimate until then. The
sequencer is a separate hard block, shared later by a row of tiles, and is
not part of the tile.

2. Floorplan rule
=================

The divider's MIM array (cap_mim_m3_1, bottom plate on met3) carries a
grounded met2 shield under it, so that the divider node does not couple to
what lies below. Blocks wired in li1 and met1 only can sit under the shield;
the project's shield check (``make shieldcheck``) holds the cells that the
floorplan places there to those layers and the device layers. The MIM array
counts at its footprint, and a block wholly under it counts as zero; the
blocks under it must fit in that footprint. Nothing else may be placed over
another block. The HV mirrors, whose buses and trunks run on met2 and met3,
cannot sit under the array.

3. Ledger
=========

The table below gives every block of the tile. Drawn areas are from the
sign-off run of build step 2b (``signoff run signoff/pulser.toml``, figures
CELL.area_um2); estimates give their basis. The last column but one says
where the block lies.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 48

   * - Block
     - Status
     - Area (um2)
     - Place
     - Basis
   * - pu_mirror, pull-up HV mirror
     - drawn
     - 8,186
     - beside
     - 57 diode and 114 output fingers of pfet_g5v0d10v5, 5 um by 4 um, in a 10 V well with its outer ring
   * - pd_mirror, pull-down HV mirror
     - drawn
     - 674
     - beside
     - 8 diode and 16 output fingers of nfet_g5v0d10v5, 5 um by 2 um
   * - bias_mirror
     - drawn
     - 105
     - beside
     - two nfet_01v8 fingers, 2 um by 1 um
   * - MIM divider array
     - drawn
     - 26,116
     - footprint
     - 101 cap_mim_m3_1 units of 10 um by 10 um (C1 16 and 16 in series, C2 68, hold 1) in a common-centroid grid with a ring of dummy units, met3 and met4 wiring channels, met2 shield
   * - pull-up DAC unit array
     - drawn
     - 11,232
     - under the MIM array
     - 63 units of nfet_01v8 W 16 um L 3.5 um and a ring of 36 dummy units, li1 and met1 only
   * - pull-down DAC unit array
     - drawn
     - 11,251
     - under the MIM array
     - 63 units of nfet_01v8 W 14 um L 4 um and a ring of 36 dummy units, li1 and met1 only
   * - DAC bit switches
     - estimate
     - 300
     - under the MIM array
     - six nfet_01v8 switches a DAC in series with the bits, widths scaled to each bit's current (build step 3)
   * - level shifter, pull-up
     - estimate
     - 1,000
     - beside
     - two stacked nfet_g5v0d10v5 cascodes for the 2.3 mA diode current, each in its ring
   * - level shifter, pull-down
     - estimate
     - 2,000
     - beside
     - pfet_g5v0d10v5 mirror in a 5 V well for the 1.9 mA diode current, long devices for matching
   * - gate clamps, PUOFF and NCLAMP
     - estimate
     - 900
     - beside
     - three HV switches, each in its ring
   * - power-down switches and fast-wake bias
     - estimate
     - 600
     - under the MIM array
     - switches and a 1 pF hold capacitor of nfet_01v8
   * - bias distribution
     - estimate
     - 200
     - under the MIM array
     - unit mirrors to the DACs
   * - divider, C1 middle node and track-and-hold switches
     - estimate
     - 300
     - under the MIM array
     - three switches with half-size dummies; the C1 middle-node switch is nfet_g5v0d10v5 and must be drawn in li1 and met1 to stay there
   * - comparator and track-and-hold
     - estimate
     - 1,300
     - under the MIM array
     - pfet_01v8_lvt pair of about 120 um2 a device with dummies and ring, latch

4. Total
========

Beside the MIM array lie the drawn mirrors (8,966 um2) and the HV
estimates (3,900 um2). Under it lie the DAC arrays (22,483 um2) and the
1.8 V estimates (2,700 um2), 25,183 um2 in all, which fits in its
26,116 um2 with 933 um2 to spare. The tile's blocks therefore take
8,966 + 3,900 + 26,116 = 38,982 um2 against 40,000 um2: the ledger closes
with 1,018 um2 left, little room for the estimates' spread. (Sums are of
the unrounded sign-off figures.) The goal drawn_area_um2, which counts only
drawn cells, reads 35,082 um2.

The MIM array sets the tile's area. Its footprint is 2.6 times its 101
units' plate area, for the met3 and met4 wiring channels between units and
the dummy ring; a tighter array is the largest saving left, down to the
25,183 um2 that must fit under it, and any growth of the HV blocks beside
it must come out of the array.
