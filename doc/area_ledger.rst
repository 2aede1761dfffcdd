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
what lies below. Blocks wired in li1 and met1 only can sit under the shield.
A cell that the floorplan places wholly over other blocks counts as zero in
the goal; a cell only partly over others counts in full. Nothing else may be
placed over another block. The HV mirrors, whose buses and trunks run on
met2 and met3, cannot sit under the array.

3. Ledger
=========

The table below gives every block of the tile. Drawn areas are from the
sign-off run of build step 2a (``signoff run signoff/pulser.toml``, figures
CELL.area_um2); estimates give their basis.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Block
     - Status
     - Area (um2)
     - Basis
   * - pu_mirror, pull-up HV mirror
     - drawn
     - 8,747
     - 61 diode and 122 output fingers of pfet_g5v0d10v5, 5 um by 4 um, in a 10 V well with its outer ring
   * - pd_mirror, pull-down HV mirror
     - drawn
     - 1,125
     - 9 diode and 18 output fingers of nfet_g5v0d10v5, 5 um by 2 um
   * - bias_mirror
     - drawn
     - 105
     - two nfet_01v8 fingers, 2 um by 1 um
   * - pull-up and pull-down DACs
     - estimate
     - 6,000
     - 2 x 63 units of about 19 um2 of gate for 0.15 LSB of DNL at 3 sigma (Design Review Findings, T3), with switches, dummy ring and wiring at 2.5 times the gate area
   * - level shifter, pull-up
     - estimate
     - 1,000
     - two stacked nfet_g5v0d10v5 cascodes for the 2.3 mA diode current, each in its ring
   * - level shifter, pull-down
     - estimate
     - 2,000
     - pfet_g5v0d10v5 mirror in a 5 V well for the 1.9 mA diode current, long devices for matching
   * - gate clamps, PUOFF and NCLAMP
     - estimate
     - 900
     - three HV switches, each in its ring
   * - power-down switches and fast-wake bias
     - estimate
     - 600
     - switches and a 1 pF hold capacitor of nfet_01v8
   * - bias distribution
     - estimate
     - 200
     - unit mirrors to the DACs
   * - divider, C1 middle node and track-and-hold switches
     - estimate
     - 300
     - three switches with half-size dummies
   * - comparator and track-and-hold
     - estimate
     - 1,300
     - pfet_01v8_lvt pair of about 120 um2 a device with dummies and ring, latch
   * - MIM divider array
     - estimate
     - 17,000
     - 101 units of 10 um by 10 um at a 10.84 um pitch (capm.2a), with a ring of dummy units, 145 sites

4. Total
========

The blocks other than the MIM array add up to 22,277 um2. The MIM array's
17,000 um2 is larger than the 8,505 um2 of blocks that may sit under it
(DACs, switches, comparator, bias and power-down), so it cannot lie wholly
over them and counts in full: 39,277 um2 against 40,000 um2. The ledger
closes, with 723 um2 left, which is too little for the estimates' spread.
Build step 2b weighs a tighter MIM array against moving the HV mirrors'
trunks to met2, so that a capacitor with its bottom plate on met4 and a met3
shield could lie over the mirrors as well.
